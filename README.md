# tsense

tsense is a clock-independent temperature sensor IP for IHP SG13G2, made for a
body-temperature patch. It reads 0 to 70 C on about 1.2 uA from the analog
rail, and its reading does not depend on the patch's ring-oscillator clock.

The sensor is a ratiometric time-domain converter. A capacitor C_ref is
discharged from the rail by I_ref = I_pt + I_ct for 128 clock cycles and then
holds V_REF. Two equal capacitors are then discharged by the PTAT current I_pt
and the CTAT current I_ct, and a comparator on each fires when its ramp
crosses V_REF. The controller counts the clock cycles between the two edges.
With C_ref = 2 C_pt = 2 C_ct the count is

    D = 64 (1/x - x),   x = I_ct / I_pt

so the clock frequency, the absolute capacitance and the gain of the current
chain all cancel. D runs from about -31 cycles at 0 C to +26 at 70 C, and a
master curve T = g(D) with a one-point trim at 37 C turns it into a
temperature. The readout and the bipolar front end follow B. Wang, M.-K. Law,
A. Bermak and H. C. Luong, "A Passive RFID Tag Embedded Temperature Sensor
With Improved Process Spreads Immunity for a -30°C to 60°C Sensing Range",
IEEE Transactions on Circuits and Systems I, 2014 (Sections II-A and II-C).

## Block diagram

```
 VDDA 1.35..1.65 V                                              VDDD 1.08..1.32 V
   |                                                                  |
   |  +---------------+ ipt, ict +----------------+ snk_pt   +--------+---------+
   +--| tsense_fe     |--------->| tsense_mirror  | snk_ct   | tsense_core      |
   |  | npn 1:8 pair, |          | NMOS copies,   |--------->| cap_cmim 8:4:4,  |
   |  | R_PT, R_B,    |          | cascode        | snk_ref  | reset switches,  |
   |  | R_CT, base    |          | steering       |          | two comparators  |---> out_pt
   |  | driver,       |          +----------------+          | (swap switches,  |---> out_ct
   |  | start-up      |---- icmp1, icmp2 (I_pt + I_ct) ----->| inverter on VDDD)|      |
   |  +---------------+                  ^ ref, meas         +------------------+      |
   |                                     |                     ^ rstb, swap, swapb     |
   |                          +----------+---------------------+---+                   |
   +--------------------------| 4 x tsense_lvlup (VDDD to VDDA)    |                   |
                              +----------------^-------------------+                   |
                                               | rst, ref, meas, swap                  |
                              +----------------+-------------------+  cmp_pt, cmp_ct   |
                   clk, start | tsense_ctrl (SystemVerilog, VDDD)  |<------------------+
                   rst_n ---->| reset 16, reference 128, measure   |
                              | until both edges or 512 cycles     |---> busy, done, error, count
                              +------------------------------------+
```

| block | file | content |
|---|---|---|
| front end | xschem/tsense_fe.sch | npn13G2 pair (4 and 32 separate devices), rppd R_PT and R_B (1.05 MOhm each), R_CT (9.8 MOhm), NMOS sense stage and PMOS base driver, Miller compensation, start-up that kicks pg and gdrv through one degenerated leg and lets go once a detector unit on the base node conducts, cascoded PMOS output bank |
| mirror | xschem/tsense_mirror.sch | cascoded NMOS inputs with their own cascode bias, two strong-inversion sinks, each with three cascodes that steer it to C_ref, to its own capacitor or to VDDA |
| integrators | xschem/tsense_integ.sch | 16 cap_cmim units of 1 pF (C_ref 8, C_pt 4, C_ct 4) to VDDA, PMOS reset switches 2:1:1 |
| comparator | xschem/tsense_cmp.sch | PMOS swap switches in an n-well on the comparator's own ramp input, a dummy well on vref, NMOS-input current-mirror amplifier with a cross-coupled load, output inverter on VDDD |
| core | xschem/tsense_core.sch, layout/tsense_core.tcl | the integrator array and two comparators, drawn in Magic (layout/README.md) |
| level shifter | xschem/tsense_lvlup.sch | VDDD to VDDA, cross-coupled hv PMOS, no static current |
| analog top | spice/tsense_analog.spice | the blocks above wired, with estimated loads of the wires between blocks and of the comparators' n-wells |
| top | spice/tsense.spice | analog top and the controller (d_cosim, Icarus) with kit buffers |
| controller | rtl/tsense_ctrl.sv | sequencing, two-flop synchronisers, swap, signed count |

## Results

Every figure below is from the schematic netlists (no part of the IP is drawn
yet) and names the `signoff sim` run that made it: bench, corner and
temperatures.

The table gives the worst value over the corners and temperatures the row
runs at.

| figure | limit | result | run (`signoff sim signoff/tsense.toml ...`) |
|---|---|---|---|
| conversions valid of 4, whole circuit, 0 to 70 C | 4 | 4 at tt, ss_cold and ff_hot, every temperature | `accuracy --corner tt`, `ss_cold`, `ff_hot` |
| reading error after the 37 C trim, tt | 1.0 C | 0.13 C (schematic core) | `accuracy --corner tt` |
| reading error after the 37 C trim, every corner | 2.0 C | 0.54 C at ss_cold, 0.29 C at ff_hot (schematic core) | `accuracy --corner ss_cold`, `ff_hot` |
| mismatch spread, sigma of the signed error, ss_cold | 0.5 C | 0.47 C at 0 C, 0.21 C at 70 C (30 samples) | `mismatch --corner ss_cold --samples 30 --at temp=0,70` |
| reading shift, 3 to 5 MHz, tt, 70 C (0 C) | 0.5 C | 0.10 C (0.08 C), schematic core | `clock --corner tt` |
| reading shift, 1.35 to 1.65 V | 0.5 C | 0.29 C at 70 C, 0.25 to 0.26 C at 0 C, each corner | `supply --corner tt`, `ss_cold`, `ff_hot` |
| start-up to 1% of I_pt after a 10 us ramp | 50 us | 45.6 to 49.7 us at tt and ss_cold, 60.5 us at ff_hot (open) | `startup --corner tt`, `ss_cold`, `ff_hot` |
| analog rail current, tt, 37 C (0 and 70 C) | 2.5 uA | 1.23 uA (1.22 and 1.24 uA) | `current --corner tt` |
| phase margin of the base-node loop | 45 deg | 63.6 deg (ff_hot, 70 C) | `loop --corner tt`, `ss_cold`, `ff_hot` |
| comparator delay at 12.5 mV/us | 600 ns | 458 ns | `cmp_ramp` at each corner |
| comparator delay difference, 13.9 less 11.1 mV/us | 80 ns | -22.8 ns | `cmp_ramp` at each corner |
| start-up leg residual once running | 0.1 nA | 1.3e-5 nA | `startup` at each corner |
| smallest V_DS - V_DSsat in the stacks, ss, 1.35 V, 0 C (70 C) | 0 mV | 65 mV (108 mV) | `margins --corner ss_cold` |

All whole-circuit figures come from one fast-mode reading (4 conversions) of
the transistor circuit with the controller acting in d_cosim. The rows on
reading error and clock shift name the extracted core, which is not drawn
yet, so their figures here are from the schematic core. One whole-circuit
reading takes 280 to 310 s of ngspice on one thread (accuracy bench at
ff_hot, 3 readings at once, inside a whole `signoff run` on 8 cores).

![D and the trimmed error against temperature](doc/plots/accuracy.png)

The plot is made by `python3 tools/plot_accuracy.py doc/plots/accuracy.png LOG...`
from the accuracy bench's command.log at each corner (needs matplotlib).


Figures that miss their limit, and every part not built yet, are listed in
signoff/pending with the reason.

## Use

```
make reading     # one fast-mode reading of the whole circuit at typical, 37 C: D and the temperature
make test        # what CI runs: the tests, signoff run on each configuration, the open items
make mastercurve # typical corner at 0, 35 and 70 C; rewrites benches/mastercurve.inc
make layout      # the drawn core, build/layout/tsense_core.gds
make crossings   # each block's shortest bench at the crossings (doc/crossings.md)
make mismatch-pooled  # the mismatch row over five seed sets of 30 samples
```

`make reading` prints `d_counts` (D in cycles), `temp_c` (the master curve's
temperature, untrimmed) and `idd_ua`.

The trim: read D at a known temperature near 37 C, and report
T = 37 + g(D) - g(D_37) from then on, where g is the master curve in
benches/mastercurve.inc. The master curve comes from the typical corner and is
never fitted again for another corner.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, with
ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2
kit under $PDK_ROOT.
Only a run whose last line is `SIGNOFF PASS` is signed off. While rows or
parts are open the last line is `SIGNOFF OPEN`, and signoff/pending says what
is open and why. The locked rows are in signoff/tsense.limits.toml, and
signoff/tsense.toml adds the benches, the project's own rows from the design
review (doc/design_review.rst) and the planted circuit fault. The drawn core
has its own configuration, signoff/tsense_core.toml (kind analog: DRC, LVS,
extraction, the comparator delay on the extracted core at the three corners,
and a planted layout fault, a C_ct unit wired to vref, which LVS catches).
Every bench of signoff/tsense.toml that uses tsense_core simulates the
netlist that signoff extracts from build/layout/tsense_core.gds, capacitance
only.

CI (`.ci/run`) installs what it uses, builds the netlists and the controller
from source and runs `make test`. On a clean clone with an empty HOME it
took 1686 s (28 min) of wall time on 8 cores and ended with `SIGNOFF OPEN`:
15 of the 22 rows met, and the start-up row, the model row and the logic and
flow rows open as listed in signoff/pending. The benches lvlup, mirror_dc and
mirror_steer have no row and are run only by hand while designing. The
mirror benches hold the ramp nodes at fixed voltages instead of loading the
mirror with the core, and the mismatch bench biases the comparators from a
100 nA bench source in a deck of their own.

Design notes on the failures met on the way are in doc/notes/.
