# Controller in d_cosim: no reset at time zero

A whole-circuit reading started as pd falls ran a self-test instead of a fast
reading, with test held low: four conversions with one sink's reference
switch alone, then four ordinary ones. A deck with the controller alone in
d_cosim (no analog blocks) showed the same.

## Cause

d_cosim passes an input to Icarus only when it changes. The benches hold
rst_n low from time zero and raise it at 20 us, so the controller never saw
a falling edge, and its flops, which reset on that edge, started unknown.
state recovers through the default branch of its case at the first clock,
and an ordinary start from idle loads conversions and test_mode, so every
reading until now looked right. In the meantime rst was unknown, and its
output bridge drove rst_d at half the logic rail until the first reading.

Started from power-down, the start is taken in the wake-up, where the
reset value of pending decides. pending was unknown, so the mode was never
loaded and conversions and test_mode stayed unknown, which the reference
switches read as a known-answer sequence.

A real flop with an asynchronous reset acts on the level, so the part
itself is not affected.

## Fix

The simulation wrapper (rtl/tsense_cosim.sv) gives the controller a 1 ps
reset pulse at the start, ANDed with rst_n, so its flops leave time zero in
their reset state as the hardware does. With it, the controller-only deck
raises both reference switches together in the first conversion after the
wake-up, and rst_d sits low, not at half the rail, before the first reading.
