# tsense

tsense is a clock-independent temperature sensor IP for IHP SG13G2, made for a
body-temperature patch. It reads 0 to 70 C on about 1.7 uA from the analog
rail, and its reading does not depend on the patch's ring-oscillator clock.

The sensor is a ratiometric time-domain converter. A capacitor C_ref is
discharged from the rail by I_ref = I_pt + I_ct for 128 clock cycles and then
holds V_REF. Two equal capacitors are then discharged by the PTAT current I_pt
and the CTAT current I_ct, and a comparator on each fires when its ramp
crosses V_REF. The controller counts the clock cycles between the two edges.
With C_ref = 2 C_pt = 2 C_ct the count is

    D = 64 (1/x - x),   x = I_ct / I_pt

so the clock frequency, the absolute capacitance and the gain of the current
chain all cancel. D runs from about -30 cycles at 0 C to +28 at 70 C, and a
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
   |  +---------------+                  ^ ref_pt, ref_ct,   +------------------+      |
   |        ^ pd, pdb                    | meas                ^ rstb, swap, pdb       |
   |                          +----------+---------------------+---+                   |
   +--------------------------| 6 x tsense_lvlup (VDDD to VDDA)    |                   |
                              +----------------^-------------------+                   |
                                               | rst, ref_pt, ref_ct, meas, swap;      |
                                               | pd straight from its pin              |
                              +----------------+-------------------+  cmp_pt, cmp_ct   |
                   clk, start | tsense_ctrl (SystemVerilog, VDDD)  |<------------------+
                   rst_n ---->| reset 16, reference 128, measure   |
                   fine, test>| until both edges or 512 cycles,    |---> busy, done, err, valid,
                   pd ------->| 4 or 64 conversions, self-test,    |     count, data
                              | power-down and wake-up             |
                              +------------------------------------+
```

| block | file | content |
|---|---|---|
| front end | xschem/tsense_fe.sch | npn13G2 pair (4 and 32 separate devices) at about 106 nA, rppd R_PT and R_B (525 kOhm each), R_CT (5.1 MOhm), NMOS sense stage and PMOS base driver, Miller compensation, start-up that couples pg and gdrv to the supply ramp and kicks them through one degenerated leg, and lets go once a detector unit on the base node conducts, cascoded PMOS output bank copying the pair at 1:2 (about 53 nA) |
| mirror | xschem/tsense_mirror.sch | cascoded NMOS inputs with their own cascode bias, two strong-inversion sinks copying 0.82 of the inputs (which sets the V_REF drop), each with three cascodes that steer it to C_ref, to its own capacitor or to VDDA; each sink's reference and idle cascodes follow its own reference control, so a self-test can put one sink alone on C_ref |
| integrators | xschem/tsense_integ.sch | 16 cap_cmim units of 1 pF (C_ref 8, C_pt 4, C_ct 4) to VDDA, PMOS reset switches 2:1:1 |
| comparator | xschem/tsense_cmp.sch | PMOS swap switches in an n-well on the comparator's own ramp input, a dummy well on vref, NMOS-input current-mirror amplifier with a cross-coupled load, output inverter on VDDD |
| core | xschem/tsense_core.sch, layout/tsense_core.tcl | the integrator array and two comparators, drawn in Magic (layout/README.md) |
| level shifter | xschem/tsense_lvlup.sch | VDDD to VDDA, cross-coupled hv PMOS, no static current |
| analog top | spice/tsense_analog.spice | the blocks above wired, with estimated loads of the wires between blocks and of the comparators' n-wells |
| top | spice/tsense.spice | analog top and the controller (d_cosim, Icarus) with kit buffers |
| controller | rtl/tsense_ctrl.sv | sequencing, two-flop synchronisers, swap, signed count, the sum of 4 (fast) or 64 (fine) counts on data, valid and err, the self-test reading and its checks, power-down and the 256-cycle wake-up |
| model | rtl/tsense_model.sv | the controller RTL with the ramps and comparators as real numbers (slope-dependent delays, noise estimates) and a clock with white period jitter, for Icarus |
| controller layout | flow/ | the controller through the stock OpenROAD flow (ORFS) at the slow and fast Liberty corners |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | analog, 1.35 to 1.65 V | front end, mirror, integrators, comparators and level shifters |
| VDDD | supply | logic, 1.08 to 1.32 V | controller, comparator output inverters, buffers |
| VSS | supply | both | shared ground |
| clk | input | VDDD | conversion clock, nominally 4 MHz (3 to 5 MHz) |
| rst_n | input | VDDD | asynchronous reset of the controller, active low |
| start | input | VDDD | a high level starts one reading; looked at only while idle |
| fine | input | VDDD | mode, sampled at start: low gives 4 conversions (fast), high gives 64 (fine) |
| test | input | VDDD | sampled at start and winning over fine: high runs a self-test reading (doc/datasheet.md, Self-test) |
| pd | input | VDDD | high powers the analog blocks down at once and holds the controller idle; acts on the analog blocks without a clock, and the controller sees it only at rising clock edges; after it falls, busy stays high for a 256-cycle wake-up |
| busy | output | VDDD | high while a reading runs |
| done | output | VDDD | high once the reading has ended, until the next start |
| err | output | VDDD | a conversion of the reading timed out (512 cycles) |
| valid | output | VDDD | set at done when no conversion timed out |
| count_0 ... count_9 | output | VDDD | signed count of the last conversion (two's complement, count_0 the LSB), loaded as each conversion ends |
| data_0 ... data_15 | output | VDDD | signed sum of the reading's counts (two's complement, data_0 the LSB), loaded at done; D is data/4 in fast mode and data/64 in fine mode; after a self-test, its pass bit and checks |

The whole-circuit decks read each reading from these pins as an integrator's
deck would. The count pins are sampled 100 ns after each conversion ends, and
data and valid 100 ns after done. The decks check each count against the
comparator edge times and data against the sum of the counts. The datasheet
is doc/datasheet.md.

## Results

Every figure below comes from one `signoff run signoff/tsense.toml` in CI
(`.ci/run` on a clean clone), with the core (integrator array and both
comparators) extracted from its layout and the front end, mirror and level
shifters schematic. The source column says whether a figure comes from the
transistors, the model or the logic. The table gives the worst value over
the corners and temperatures that the row runs at.

| figure | limit | result | source | bench |
|---|---|---|---|---|
| conversions valid of 4, whole circuit, 0 to 70 C, every corner | 4 | 4 | transistors | accuracy |
| reading error after the 37 C trim, tt | 1.0 C | 0.125 C | transistors | accuracy |
| reading error after the 37 C trim, every corner | 2.0 C | 0.536 C (ss_cold) | transistors | accuracy |
| mismatch spread, sigma of the signed error, ss_cold, 0 and 70 C, 30 samples | 0.5 C | 0.328 C (0.230 C at 70 C); on the draws before the power-down devices, 0.386 C, and the whole circuit on those 30 draws, 0 C: 0.385 C | model fed by block runs; transistors outside CI (`make mismatch-crossing`) | mismatch |
| reading shift, 3 to 5 MHz, tt, 70 C (0 C) | 0.5 C | 0.066 C (0.066 C) | transistors | clock |
| reading shift, 1.35 to 1.65 V, every corner, 0 and 70 C | 0.5 C | 0.338 C | transistors | supply |
| start-up to 1% of I_pt after a 10 us ramp | 50 us | 38.3 us at ss_cold, 70 C; 24.4 us at best | transistors | startup |
| start-up leg residual once running | 0.1 nA | 0.0010 nA | transistors | startup |
| I_pt peak and col1's lowest point during start-up | none (budget: 5 times final, Q1 out of saturation) | 2.07 times (ss_cold, 0 C), 262 mV (ff_hot, 70 C) | transistors | startup |
| analog rail current, tt, 37 C (0 and 70 C) | 2.5 uA | 1.715 uA (at most 1.730 uA) | transistors | current |
| analog rail current in power-down, every corner, 0 and 70 C | 10 nA | 5.86 nA (ss_cold, 70 C); at most 5.97 nA at the crossings (doc/crossings.md) | transistors | standby |
| I_pt within 1% of final after pd falls, every corner, 0 and 70 C | 50 us | 35.6 us (ss_cold, 0 C); I_pt peak at most 2.93 times final | transistors | wake |
| self-test reading passes, every corner at its own temperature | pass | pass | transistors | selftest |
| known answers, sum of both swap states halved, PTAT and CTAT, every corner | 61 to 73 cycles | 67 and 67 at every corner | transistors | selftest |
| conversions valid of 4, reading started in the cycle pd falls, with start held high, every corner, 37 C | 4 | 4 | transistors | accuracy |
| error of that reading after the 37 C trim, tt (every corner) | 1.0 C (2.0 C) | 0.003 C (0.003 C) | transistors | accuracy |
| phase margin of the base-node loop | 45 deg | 76.8 deg | transistors | loop |
| model against transistors, untrimmed, tt, 0, 37 and 70 C | 0.3 C | 0.015 C | model and transistors | model |
| fine-mode noise, 3 sigma, tt, 70 C, 5.2% clock jitter (stretch) | 0.3 C | 0.235 C | model, noise estimate | model |
| fine-mode error after the trim, tt, 0 to 70 C, 5.2% jitter (stretch) | 0.5 C | 0.204 C | model | model |
| failed checks of the logic bench | 0 | 0 | controller RTL in the model, Icarus | logic |
| controller outputs unknown after reset | 0 | 0 | controller RTL, Icarus | reset |
| worst setup slack, routed controller, slow and fast corners, 5% derate | 0 ns | 39.5 ns | stock OpenROAD flow | flow |
| worst hold slack, the same | 0 ns | 0.112 ns | stock OpenROAD flow | flow |
| routing violations of the controller | 0 | 0 | stock OpenROAD flow | flow |
| comparator delay at 12.5 mV/us, V_REF 0.4 V below VDDA | 600 ns | 536.9 ns | transistors | cmp_ramp |
| the same, V_REF 0.25 and 0.75 V below VDDA | 600 ns | 556.4 ns | transistors | cmp_ramp |
| comparator delay difference, 13.9 less 11.1 mV/us (range ends) | 80 ns | -11.3 ns (-12.6 ns) | transistors | cmp_ramp |
| smallest V_DS - V_DSsat, ss_cold, comparators at VDDA - 0.55 V | 0 mV | 67.7 mV | transistors | margins |
| the same, comparators at VDDA - 0.54 V, the largest V_REF drop measured (0.509 V) plus 30 mV | 0 mV | 75.4 mV | transistors | margins |
| core area, drawn | | 63738 um2 (289.8 x 220.0 um) | layout | `signoff run signoff/tsense_core.toml` |
| comparator delay, extracted core alone | 600 ns | 536.9 ns | transistors | tsense_core.toml, cmp_ramp |
| controller area | | 30965 um2 core, 1370 cells (with pd, the wake-up and the self-test) | stock OpenROAD flow | flow |

The model (rtl/tsense_model.sv) takes its parameters from block runs that
the model bench makes at the same corner: the front end, mirror and core of
the sample convert with bench controls in both swap states at each
temperature, and the sink currents, effective capacitances, ramp starts and
comparator delays come from those runs (tools/model_blocks.py). The noise of
the sinks and of a comparator enters the fine-mode runs as estimates from
`.noise`. The mismatch row reads each sample through the same block runs
and the model. The block runs keep the whole circuit's instance order, so a
sample draws the same mismatch in both, and `make mismatch-crossing`
(outside CI) reads the row's 30 samples on the whole circuit as well: sigma
0.385 C against the model's 0.386 C, each sample within 0.04 C of the model
(doc/crossings.md, on the draws before the power-down devices were added;
it was not run again). The pooled mismatch sigma over five further seed sets of
30 samples at ss_cold (`make mismatch-pooled`, outside CI, the same model
bench) is 0.338 C at 0 C and 0.246 C at 70 C, each set at most 0.420 C
against the row's 0.5 C, and the pool within the plan's 0.35 C. The same
target splits the spread by device group (doc/crossings.md). The crossings
are in doc/crossings.md. All
whole-circuit figures come from one fast-mode reading (4 conversions) with
the controller acting in d_cosim, and each reading stops three cycles after
done.

![D and the trimmed error against temperature](doc/plots/accuracy.png)

The plot is made by `python3 tools/plot_accuracy.py doc/plots/accuracy.png LOG...`
from the accuracy bench's command.log at each corner of the CI run above
(needs matplotlib).

![Fine-mode readings at 70 C, model with clock jitter](doc/plots/fine_noise.png)

The plot is made by `python3 tools/plot_fine_noise.py doc/plots/fine_noise.png LOG`
from the model bench's fine_noise/model.log of the same run.

Figures that miss their limit are listed in signoff/pending with the reason
and the records of the attempts.

## Use

```
make reading     # one fast-mode reading of the whole circuit at typical, 37 C: D and the temperature
make test        # what CI runs: the tests, signoff run on each configuration, the open items
make mastercurve # typical corner at 0, 35 and 70 C; rewrites benches/mastercurve.inc
make chain-nodeset  # the block runs' operating point at each corner; rewrites benches/chain_nodeset_*.inc
make layout      # the drawn core, build/layout/tsense_core.gds
make schematic-png  # doc/plots/tsense_fe_sch.png and tsense_cmp_sch.png from the schematics (needs rsvg-convert)
make crossings   # each block's shortest bench at the crossings (doc/crossings.md)
make mismatch-pooled  # the mismatch row over five seed sets of 30 samples, and split by device group
make mismatch-crossing  # the whole circuit under mismatch on transistors beside the model on the same draws
make logic-bench # self-checking bench of the controller inside the model: failures = N
make reset-test  # controller outputs unknown after reset, in Icarus: unknown_outputs = N
make flow        # the controller through the stock OpenROAD flow into build/flow, on 2 threads
python3 tools/area_estimate.py NETLIST...  # area estimate of undrawn blocks from their netlists
signoff sim signoff/tsense.toml front_x --corner ss_cold --samples 30  # spread of x at 0, 37 and 70 C
signoff sim signoff/tsense.toml vref --corner tt --at fclk=3e6  # V_REF's drop after the reference phase
signoff sim signoff/tsense.toml wake --corner tt --at temp=0  # I_pt back to 1% after pd falls
```

`make reading` prints `d_counts` (D in cycles), `temp_c` (the master curve's
temperature, untrimmed) and `idd_ua`, and the reading's pin values are in
its run folder's pins.txt.

The model runs in Icarus from any SoC testbench: instantiate tsense_model
(rtl/tsense_model.sv, which includes the controller RTL rtl/tsense_ctrl.sv)
with the parameters that the model bench writes for a corner and temperature
(params_t0.txt, params_t37.txt and params_t70.txt in its run folder), and drive clk
from the SoC's clock or from tsense_model_clock, which adds white period
jitter. benches/model_tb.sv is a short example.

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
review (doc/design_review.rst) and four planted faults: the front end's zero
resistor drawn short (caught by loop_stability), the PTAT pair drawn at a
twenty-fifth of its area (caught by the model's mismatch spread), the
controller taking the sign from the later edge (caught by the logic bench)
and the CTAT sink's reference gate driven from the PTAT sink's control,
which leaves ordinary readings as they are (caught by the self-test).
The drawn core
has its own configuration, signoff/tsense_core.toml (kind analog: DRC, LVS,
extraction, the comparator delay on the extracted core at the three corners,
and a planted layout fault, a C_ct unit wired to vref, which LVS catches).
Every bench of signoff/tsense.toml that uses tsense_core simulates the
netlist that signoff extracts from build/layout/tsense_core.gds, capacitance
only.

CI (`.ci/run`) installs what it uses, builds the netlists, the layout and
the controller from source and runs `make test`. On a clean clone with an
empty HOME it exited 0 with `SIGNOFF PASS` for tsense (33 of 33 rows met and
all four planted faults caught) and `SIGNOFF PASS` for tsense_core, in
2149 s of wall time on 8 cores (commit 27e5352; the table comes from that
run). The rows took 1414 s and the faults 685 s. A second clean-clone run on
commit 11977fd, after the core schematic was redrawn with wires (same
netlist) and the measurement code was tidied, gave the same figures in
2136 s (rows 1448 s, faults 628 s). That is past the 30 minutes that CI aims at: the rows
take as long as before although they now hold the self-test, the reading
started as pd falls and the wake-up, because eleven repeated readings are
shared between benches, but the self-test fault adds three long
whole-circuit runs to the faults, which share the cores four ways
(doc/notes/ci-time.md). signoff/pending holds one item found after those runs: the self-test window does not hold 6 sigma of the pooled known-answer spread. The new devices and
level shifters moved the mismatch draws, so the mismatch row reads other
samples (0.328 C at 0 C against 0.354 C before).
A whole-circuit reading solves at reltol 1e-3 with the clock
pin unloaded, and the model's block runs convert in both swap states after
one operating point that starts from the corner's nodeset; what each change
saved and moved is in doc/notes/ci-time.md. The benches lvlup,
mirror_dc, mirror_steer and vref have no row and are run only by hand while
designing.

The controller goes through the stock OpenROAD flow for ihp-sg13g2
(flow/run.sh) with a 100 ns clock, which covers 5 MHz with 5.2% period jitter
beyond 9 sigma, at the slow and fast Liberty corners with a 5% derate.

Design notes on the failures met on the way are in doc/notes/.
