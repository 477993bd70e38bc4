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
| test | input | VDDD | sampled at start and winning over fine: high runs a self-test reading |
| pd | input | VDDD | high powers the analog blocks down at once and holds the controller idle; acts on the analog blocks without a clock, and the controller sees it only at rising clock edges |
| busy | output | VDDD | high while a reading runs |
| done | output | VDDD | high from the end of a reading until the next start |
| err | output | VDDD | a conversion of the reading timed out (512 cycles) |
| valid | output | VDDD | set at done when no conversion timed out |
| count_0 ... count_9 | output | VDDD | signed count of the last conversion (two's complement, count_0 the LSB), loaded as each conversion ends |
| data_0 ... data_15 | output | VDDD | signed sum of the reading's counts (two's complement, data_0 the LSB), loaded at done; after a self-test, the result below |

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
| time from the later of the two rails' ramps to the first reading, counted from the start of that 10 us ramp | 50 | | | us |

## Modes

| mode | selected by | conversions | reading time at 4 MHz | reports |
|---|---|---|---|---|
| fast | fine low at start | 4 | about 290 us | D = data / 4, LSB 0.25 cycle (about 0.3 C); noise not given, quantisation dominates |
| fine | fine high at start | 64 | about 4.6 ms | D = data / 64, LSB 1/64 cycle (about 0.02 C) with the clock's period jitter. With a jitter-free clock the counts repeat, and a fine reading keeps the quantisation of one conversion. Noise 0.235 C, 3 sigma at 70 C (model, estimate) |
| self-test | test high at start | 4 known answers, then 4 ordinary | about 490 us | pass and the failed checks on data, valid high (below) |
| power-down | pd high over at least one rising clock edge | none | 64 us wake-up after pd falls | analog rail at most 10 nA; a reading that pd cuts ends with done, err high and valid low. A pd pulse that no rising clock edge sees, including one while the clock is stopped, powers the analog blocks down without the controller noticing. A reading that it cuts can then end valid and wrong, and no wake-up follows. |

### Power-down

While pd is high the front end, mirror and comparators draw no bias. The
gate lines of the pair mirror and base driver sit at VDDA and the base and
col1 at VSS, the comparators' second stage and tail are held at VDDA, and
the controller holds rst high, so the integrators sit at VDDA too. pd
reaches the analog blocks through its own buffer and level shifter, so it
acts even when the clock is stopped. When pd falls the start-up kicks from
pd's own edge, and the controller keeps busy high for 256 cycles (64 us at
4 MHz) before the first reference phase. The controller sees pd fall at
the third rising clock edge after the pin falls, and raises busy there. A
start that is high at that edge, or raised later in the wake-up, is kept and
begins when the wake-up ends. A start that falls before that edge is lost.
done, valid and data keep the reading from before the power-down until the
kept start begins, so hold start until busy is high, then wait for busy to
fall.

| figure | value | source |
|---|---|---|
| VDDA current with pd high | at most 5.86 nA (ss_cold, 70 C), 4.36 nA at least | standby bench, schematic front end, mirror and level shifters with the extracted core |
| I_pt within 1% of final after pd falls | 20.9 to 35.6 us, peak at most 2.93 times final | wake bench, schematic front end and mirror with the extracted core |
| reading started as pd falls, with start held high, 37 C | 4 of 4 valid, within 0.003 C of the trim reading at every corner | accuracy bench, whole circuit, extracted core |
| energy of one fast reading, tt, 37 C (0 C) | 0.710 nJ (0.742 nJ) from VDDA and 0.037 nJ (0.019 nJ) from VDDD | current bench, whole circuit, extracted core |
| energy of one fine reading | about 11.4 nJ from VDDA (16 fast readings' worth) | scaled from the fast reading |
| mean VDDA current at one fast reading a second, pd high in between | about 5.6 nA (standby 5 nA, reading 0.47 nA, wake-up 0.11 nA) | computed from the rows above |

The VDDD figure counts the kit buffers of the controls and the level
shifters' input side. The controller itself runs in d_cosim in these
benches, so its own switching is not in it.

The figures above come from the CI run named under Electrical
characteristics; the crossings of the ranges give at most 5.97 nA and
34.5 us (doc/crossings.md).

### Self-test

A self-test reading runs four known-answer conversions and then an ordinary
fast reading. In a known-answer conversion the controller closes one sink's
reference switch alone, so that sink discharges C_ref by itself and its own
ramp crosses V_REF 128 C_pt / C_ref = 64 cycles after the measure phase
opens, plus the comparator delay and the synchroniser, whatever the
temperature, clock and process. Each sink is taken in both swap states
(PTAT swap 0 and 1, then CTAT swap 0 and 1) and the two answers are added,
so the comparator offset cancels. A known answer is the measure-phase cycle
in which the controller sees its sink's edge.

Each sum must lie within 122 to 146. The self-test bench gives 134 for both
sinks at tt, ss_cold and ff_hot and at the four crossings, and the mismatch
bench (30 samples at ss_cold, 0 and 70 C, model fed by block runs) a
swap-mean standard deviation of at most 0.95 cycles on the tree before the
comparators' holds and 0.90 cycles in the CI run. Pooled over three seed
sets (90 samples at ss_cold, 0 C) it is 1.01 cycles, with a tail towards
long answers up to 71.7 cycles, so the window does not yet hold 6 sigma of
the pooled spread (signoff/pending, selftest_window). The mismatch bench was
not run at the other corners. A
capacitor one unit out moves a sum by 14 or more and falls outside. The
ordinary reading must end without a time-out and give a sum of its four
counts within -340 to 220, which -40 to 85 C can produce.

| pin at done | meaning after a self-test |
|---|---|
| valid | high |
| data_0 | pass: every check below clear |
| data_1 | PTAT known-answer sum outside 122 to 146 or an edge missing |
| data_2 | CTAT known-answer sum outside 122 to 146 or an edge missing |
| data_3 | the ordinary reading timed out |
| data_4 | the ordinary reading's sum outside -340 to 220 |
| data_5, data_6 | 0 |
| data_7 ... data_15 | PTAT known-answer sum, unsigned, saturating at 511 |
| count_0 ... count_9 | CTAT known-answer sum, unsigned, saturating at 1023 |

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
   reading. Fine mode gives the lowest noise for the trim when the clock
   has period jitter. With a jitter-free clock it is no better than one
   conversion.
2. Compute D_trim from data (data/64 in fine mode) and store
   offset = T_trim - g(D_trim) in the SoC's non-volatile memory.
3. For every later reading, report T = g(D) + offset.

For example, a part trimmed at 37.0 C in fine mode that gives data = -32
has D_trim = -0.5, g(D_trim) = 35.893 C and offset = 1.107 C. A later fast
reading with data = 80 has D = 20.0 and g(D) = 60.524 C, so the part reads
61.63 C.

## Electrical characteristics

All figures come from one `.ci/run` on a clean clone (commit 27e5352), which runs
`signoff run signoff/tsense.toml`. The source column says whether a figure
comes from transistors with the core extracted from its layout, from the
schematic, or from the model. The table gives the worst value over the
corners (tt 1.5 V 37 C, ss 1.35 V 0 C with wcs passives, ff 1.65 V 70 C with
bcs passives) and the temperatures each row runs at.

| parameter | condition | limit | value | source | bench |
|---|---|---|---|---|---|
| reading error after the 37 C trim | tt, 0 to 70 C | 1.0 C | 0.125 C | transistors, extracted core | accuracy |
| reading error after the 37 C trim | every corner, 0 to 70 C | 2.0 C | 0.536 C | transistors, extracted core | accuracy |
| mismatch spread, sigma of the trimmed error | ss_cold, 0 and 70 C, 30 samples | 0.5 C | 0.328 C | model fed by block runs | mismatch |
| the same row on the draws before the power-down devices, whole circuit | ss_cold, 0 C, 30 samples | | 0.385 C (model 0.386 C) | transistors, extracted core, outside CI | `make mismatch-crossing` |
| reading shift over 3 to 5 MHz | tt, 70 C | 0.5 C | 0.066 C | transistors, extracted core | clock |
| reading shift over 1.35 to 1.65 V | every corner, 0 and 70 C | 0.5 C | 0.338 C | transistors, extracted core | supply |
| analog rail current, mean over a fast reading | tt, 37 C | 2.5 uA | 1.715 uA | transistors, extracted core | current |
| analog rail current with pd high | every corner, 0 and 70 C | 10 nA | 5.86 nA | transistors, extracted core | standby |
| I_pt within 1% of final after pd falls | every corner, 0 and 70 C | 50 us | 35.6 us | schematic front end, mirror, extracted core | wake |
| self-test reading | every corner, its own temperature | pass | pass, known answers 67 and 67 cycles | transistors, extracted core | selftest |
| reading started as pd falls, with start held high, error after the trim | every corner, 37 C | 2.0 C (1.0 C at tt) | 0.003 C, 4 of 4 valid | transistors, extracted core | accuracy |
| start-up to 1% of I_pt after a 10 us rail ramp | every corner, 0 and 70 C | 50 us | 38.3 us | schematic | startup |
| model against transistors, untrimmed | tt, 0, 37 and 70 C | 0.3 C | 0.015 C | model and transistors | model |
| fine-mode noise, 3 sigma | tt, 70 C, 5.2% jitter | 0.3 C | 0.235 C | model, noise estimate | model |
| fine-mode error after the trim | tt, 0 to 70 C, 5.2% jitter | 0.5 C | 0.204 C | model | model |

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
| core: integrator array and both comparators | 63738 um2 (289.8 x 220.0 um) | drawn, `signoff run signoff/tsense_core.toml` |
| controller | 30965 um2 core, 1370 cells | stock OpenROAD flow (flow bench of the same CI run) |
| front end, mirror and six level shifters | about 45400 um2 | estimate, `python3 tools/area_estimate.py` on their schematic netlists (45181 um2 with one level shifter, 48 um2 each) |

The estimate sums device footprints from the schematic netlists and adds
half again for wiring, so the IP comes to about 0.14 mm2.

![The drawn core](plots/tsense_core.png)

## Integration notes

- VDDD must be up whenever VDDA is. pd and the controls reach the analog
  blocks through level shifters supplied from both rails, so with VDDD off
  pd cannot power the analog blocks down.
- Drive clk, start and fine from the VDDD domain. The comparator outputs are
  synchronised inside the controller, and the flow times the controller at a
  100 ns clock, which covers 5 MHz with 5.2% jitter.
- The reading is ratiometric in the clock because the reference phase and
  the count run on the same clock, so the clock must not be switched or
  retuned during a reading.
- A timed real-number model of the whole sensor, rtl/tsense_model.sv, runs in
  Icarus for SoC simulations. Its parameters come from the model bench's
  block runs at each corner.
