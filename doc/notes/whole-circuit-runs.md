# Whole-circuit decks: traps met on the way

These cost runs while the whole-circuit decks were brought up. None is a
circuit fault, but each one broke a bench.

**d_cosim cannot run twice.** After `alterparam` and `reset`, a second `run`
stops with "VVP simulation has already run" and hangs. The supply and clock
sweeps are therefore command benches (tools/sweep.py) that start one ngspice
run per rail or clock, at most 3 at once, instead of decks that alter a
parameter.

**The operating point fails with the rails at full value.** With DC supplies
the operating point did not converge (singular matrix at the front end's
zero node) and the transient did not start. The decks ramp the rails from 0 V
in 10 us and let the front end start on its own, as on the chip.

**Run time.** A reading took 292 s on one thread at a 20 ns print step
(112 000 time points for 376 us, most of them clustered at the clock source's
corners). A 100 ns step took 226 s and changed D by 0.0005 cycles at tt,
37 C. The bench clock now also starts 2 us before start, since the controller
waits in reset or idle until then; that change was not timed on its own. A
sine clock squared by a kit buffer was tried and was far slower (39 us
simulated in 8 min), so it was stopped.

**A net called error.** ngspice lists every node at the start of a transient,
and the controller's error output is a net of that name, so a log check that
took any line starting with "error" as a message failed every run. Messages
are now recognised by a colon or "on line" after the word. The pin has since
been renamed err, so no net fights the check.

**Names that ngspice or SystemVerilog keep.** `ref` is a SystemVerilog keyword,
so the controller's port was first the escaped identifier `\ref `. It is
now ref_phase, because an escaped keyword still fights some tools and
Verilator warns on `reference` as a C++ word. XSPICE bridges need
their ports in brackets, and a `.param` such as vdig is not a vector in a
`.control` block, so thresholds there are taken from node voltages.
