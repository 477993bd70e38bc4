# tsense temperature sensor IP, IHP SG13G2

tsense measures die temperature from 0 to 70 C for a body-temperature patch.
It draws about 1.7 uA from the analog rail and gives a signed digital code
whose value does not depend on the clock frequency, so the patch's ring
oscillator can clock it directly. After a one-point trim at 37 C the reading
is within 1.0 C at typical and 2.0 C at every corner of the specification.

The sensor discharges a reference capacitor C_ref from VDDA by I_pt + I_ct
for 128 clock cycles, which sets V_REF about 0.31 V below VDDA at 4 MHz
(vref bench at tt, 37 C, schematic front end and mirror with the extracted
core). Two equal capacitors are then
discharged by the PTAT current I_pt and the CTAT current I_ct, and a
comparator on each fires when its ramp crosses V_REF. The controller counts
the clock cycles between the two edges. With C_ref = 2 C_pt = 2 C_ct that
count is D = 64 (1/x - x), where x = I_ct/I_pt, so the clock period and the
absolute capacitance cancel. Swap switches exchange each comparator's inputs
on alternate conversions, and the comparator's polarity is undone in the
controller, so its offset cancels over a reading.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | analog, 1.35 to 1.65 V | front end, mirror, integrators, comparators, level shifters |
| VDDD | supply | logic, 1.08 to 1.32 V | controller, comparator output inverters, buffers |
| VSS | supply | both | shared ground |
| clk | input | VDDD | conversion clock, 3 to 5 MHz, nominally 4 MHz |
| rst_n | input | VDDD | asynchronous reset of the controller, active low |
| start | input | VDDD | a high level starts one reading; looked at only while idle |
| fine | input | VDDD | mode, sampled at start: low for fast (4 conversions), high for fine (64) |
| busy | output | VDDD | high while a reading runs |
| done | output | VDDD | high from the end of a reading until the next start |
| err | output | VDDD | a conversion of the reading timed out (512 cycles) |
| valid | output | VDDD | set at done when no conversion timed out |
| count_0 ... count_9 | output | VDDD | signed count of the last conversion (two's complement, count_0 the LSB), loaded as each conversion ends |
| data_0 ... data_15 | output | VDDD | signed sum of the reading's counts (two's complement, data_0 the LSB), loaded at done |

Each reading is started by raising start while busy is low. A start during a
reading is ignored, and a start held high gives one reading. At done, data
and valid hold the result until the next start. A comparator that never
fires ends its conversion after 512 cycles, raises err and leaves valid low.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.35 | 1.5 | 1.65 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| clock frequency | 3 | 4 | 5 | MHz |
| clock period jitter, white, standard deviation | | | 5.2 | % |
| temperature | 0 | | 70 | C |
| time from the start of a 10 us VDDA ramp to the first reading | 50 | | | us |

## Modes

| mode | fine | conversions | reading time at 4 MHz | reading | LSB of the mean D | noise, 3 sigma at 70 C |
|---|---|---|---|---|---|---|
| fast | 0 | 4 | about 290 us | D = data / 4 | 0.25 cycle, about 0.3 C | not given (quantisation dominates) |
| fine | 1 | 64 | about 4.6 ms | D = data / 64 | 1/64 cycle, about 0.02 C | 0.265 C (model, estimate) |

Power-down and self-test are in the controller (rtl/tsense_ctrl.sv, inputs
pd and test) and in the front end, but the top cell does not bring pd and
test out yet: it holds both low. What is built and what is open:

| mode | controller | circuit | status |
|---|---|---|---|
| power-down | pd holds rst high and the steering low at once, ends a running reading with done, err high and valid low, and keeps busy high for a 256-cycle wake-up (64 us at 4 MHz) after pd falls; a start seen in the wake-up begins when it ends | front end off through its own level shifter (gate lines to VDDA, base, col1, start and kc to VSS) | standby current at most 6.47 nA on VDDA (transistors, standby bench of the CI run on f0a8e53); wake-up from pd not met yet |
| self-test | test is sampled at start and wins over fine; four known-answer conversions (each sink alone on C_ref, both swap states) and a fast reading; valid set, data_0 pass, data_1 and data_2 the PTAT and CTAT known answers out of their window, data_3 the fast reading timed out, data_4 its sum outside -340 to 220, data_7 ... data_15 the PTAT known-answer sum and count the CTAT sum | the mirror still has one reference gate for both sinks | logic bench only; windows of 129 to 145 cycles (sum of both swap states) are provisional |

A conversion is a 16-cycle reset, a 128-cycle reference phase and a measure
phase that ends once both comparators have fired, about 290 cycles in all at
37 C. D runs from about -30 cycles at 0 C to +28 cycles at 70 C at typical,
so the count of one conversion fits easily in count_0 ... count_9 and the sum
of 64 in data_0 ... data_15.

## Trim and conversion to temperature

D is turned into a temperature by the master curve

    g(D) = a0 + a1 D + a2 D^2,   a0 = 36.4935923, a1 = 1.2010096, a2 = 2.4350682e-05

which was fitted once at the typical corner (benches/mastercurve.inc, written
by `make mastercurve`). Each part is trimmed once at one known temperature
near 37 C:

1. Hold the part at a known temperature T_trim close to 37 C and take a
   reading. Fine mode gives the lowest noise for the trim.
2. Compute D_trim from data (data/64 in fine mode) and store
   offset = T_trim - g(D_trim) in the SoC's non-volatile memory.
3. For every later reading, report T = g(D) + offset.

For example, a part trimmed at 37.0 C in fine mode that gives data = -32
has D_trim = -0.5, g(D_trim) = 35.893 C and offset = 1.107 C. A later fast
reading with data = 80 has D = 20.0 and g(D) = 60.524 C, so the part reads
61.63 C.

## Electrical characteristics

All figures come from one `.ci/run` on a clean clone (commit f0a8e53), which runs
`signoff run signoff/tsense.toml`. The source column says whether a figure
comes from transistors with the core extracted from its layout, from the
schematic, or from the model. The table gives the worst value over the
corners (tt 1.5 V 37 C, ss 1.35 V 0 C with wcs passives, ff 1.65 V 70 C with
bcs passives) and the temperatures each row runs at.

| parameter | condition | limit | value | source | bench |
|---|---|---|---|---|---|
| reading error after the 37 C trim | tt, 0 to 70 C | 1.0 C | 0.132 C | transistors, extracted core | accuracy |
| reading error after the 37 C trim | every corner, 0 to 70 C | 2.0 C | 0.553 C | transistors, extracted core | accuracy |
| mismatch spread, sigma of the trimmed error | ss_cold, 0 and 70 C, 30 samples | 0.5 C | 0.354 C | model fed by block runs | mismatch |
| the same samples, whole circuit | ss_cold, 0 C, 30 samples | | 0.385 C | transistors, extracted core, outside CI | `make mismatch-crossing` |
| reading shift over 3 to 5 MHz | tt, 70 C | 0.5 C | 0.056 C | transistors, extracted core | clock |
| reading shift over 1.35 to 1.65 V | every corner, 0 and 70 C | 0.5 C | 0.342 C | transistors, extracted core | supply |
| analog rail current, mean over a fast reading | tt, 37 C | 2.5 uA | 1.713 uA | transistors, extracted core | current |
| start-up to 1% of I_pt after a 10 us rail ramp | every corner, 0 and 70 C | 50 us | 38.3 us | schematic | startup |
| model against transistors, untrimmed | tt, 0, 37 and 70 C | 0.3 C | 0.015 C | model and transistors | model |
| fine-mode noise, 3 sigma | tt, 70 C, 5.2% jitter | 0.3 C | 0.265 C | model, noise estimate | model |
| fine-mode error after the trim | tt, 0 to 70 C | 0.5 C | 0.247 C | model | model |

The supply shift above is that of a part without mismatch. Five mismatch
samples at ss_cold (doc/crossings.md, outside CI) shifted by 0.18 to 0.48 C
at 0 C, so a part can come close to the 0.5 C limit there.

The front end settles within 50 us of the start of a 10 us VDDA ramp at
every corner and at the crossings of the ranges (doc/crossings.md), so a
reading may start 50 us after VDDA starts to rise. The last two rows are
stretch figures. The fine-mode noise comes from 30 fine readings
of the model with white clock-period jitter and the noise of the sinks and
comparators estimated from `.noise`, since ngspice's devices are silent in a
transient. The fine-mode error is limited by the residual of the quadratic
master curve (0.14 C at typical in fast mode) and by one reading's noise.

![D and the trimmed error against temperature at each corner](plots/accuracy.png)

![Fine-mode readings at 70 C, model with clock jitter](plots/fine_noise.png)

## Schematics

The front end and the comparator as drawn in xschem (xschem/tsense_fe.sch and
xschem/tsense_cmp.sch). The pictures are made by `make schematic-png`.

![Front end: PTAT pair, base driver, output bank and start-up](plots/tsense_fe_sch.png)

![Comparator: swap switches, NMOS pair with cross-coupled load, output stage and VDDD inverter](plots/tsense_cmp_sch.png)

## Area

| part | area | source |
|---|---|---|
| core: integrator array and both comparators | 62636 um2 (287.4 x 218.0 um) | drawn, `signoff run signoff/tsense_core.toml` |
| controller | 33356 um2 core, 1467 cells | stock OpenROAD flow (flow bench of the same CI run) |
| front end, mirror and four level shifters | about 41700 um2 | estimate, `python3 tools/area_estimate.py` on their schematic netlists |

The estimate sums device footprints from the schematic netlists and adds
half again for wiring, so the IP comes to about 0.12 mm2.

![The drawn core](plots/tsense_core.png)

## Integration notes

- Drive clk, start and fine from the VDDD domain. The comparator outputs are
  synchronised inside the controller, and the flow times the controller at a
  100 ns clock, which covers 5 MHz with 5.2% jitter.
- The reading is ratiometric in the clock because the reference phase and
  the count run on the same clock, so the clock must not be switched or
  retuned during a reading.
- A timed real-number model of the whole sensor, rtl/tsense_model.sv, runs in
  Icarus for SoC simulations. Its parameters come from the model bench's
  block runs at each corner.
