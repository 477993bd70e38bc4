# Reading pins: traps met while the decks learned to read them

The whole-circuit decks read a reading from the pins of tsense (valid,
count_0 to count_9, data_0 to data_15) and no longer from lines that the
controller printed. Each deck samples the count pins 100 ns after meas falls
and valid and data 100 ns after done, writes the sampled levels to pins.txt,
and tools/tsense_meas.py decodes them against the logic supply. A level
between a quarter and three quarters of VDDD fails the reading.

**Bit order of a d_cosim vector.** With Icarus (simulation="ivlng") the
shim gives each port of the top module as many nodes as it has bits, in the
order the ports are declared, and a vector's first node is its most
significant bit (ngspice's src/xspice/verilog/icarus_shim.c, and the ADC
example in examples/xspice/verilator/adc.shared, which lists d5 to d0). A
short deck of the controller alone, with comparator edges made by delaying
meas, read back count -300 and data -1200 (PTAT edge 300 cycles after the
CTAT edge) and count 37 and data 148 (the other order), valid high in both.
A reversed list would have read 0b0010101101 for -300, that is 173.

**wrdata on vectors made in .control.** Writing the samples as short
vectors with wrdata wrote them against the transient's time scale, filled
the rest of the file with memory garbage and ended in a segmentation fault.
The decks write each sample with echo into pins.txt instead.

**A failed meas keeps its old value.** When a sample cannot be taken (a
conversion that never ends, a run stopped too early) meas fails and the
vector holds the previous pin's level, which would pass as a plausible bit.
Each vector is set to -1 before its meas, so a failed sample is written as
-1 and refused.

**meas results as figures.** meas in .control prints "name = value", which
the deck bench's figure reader takes as a figure. In current.sp a loop
vector named t_end also collided with the bench's own t_end. The sampling
meas commands are redirected to /dev/null and use names of their own; their
failures still reach the log.

**Three readings at once.** `signoff sim signoff/tsense.toml current
--corner tt` starts the rows' three temperatures together. Use `-j 2` to
keep two ngspice runs at a time.
