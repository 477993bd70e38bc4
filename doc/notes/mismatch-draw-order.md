# Mismatch: block runs and whole-circuit readings drew different samples

**Symptom.** The mismatch row reads each sample through the sensor model,
fed by the block runs of that sample (tools/mismatch.py). Thirty samples of
the whole circuit on transistors at the row's own point (ss_cold, 0 C,
4 MHz) gave a sigma of 0.427 C against the model's 0.326 C in the same tree,
which pointed the optimistic way but could not be compared sample by sample.

**Cause.** ngspice evaluates the kit's agauss() draws instance by instance
in the order of the flattened netlist, from the run's seed. The whole
circuit instantiates four control buffers, four level shifters, the front
end, mirror, core and loads, and two output buffers, in that order
(spice/tsense.spice and tsense_analog). The block runs had only the front
end, mirror, core and two buffers, so the same seed gave every device other
values. In a listing of both expanded decks (`listing expand`, ss_cold,
seed 10001) most devices carried other values. A device with mm_ok=0 also
skips its draws, which shifts every later one.

**Fix.** The block runs' chain (tools/model_blocks.py) now has the whole
circuit's instances in its order, with the real control buffers and level
shifters driven at VDDD levels with 100 ps edges as the controller's output
bridges give them. The expanded listings then matched in every value that they printed in
full (ngspice cuts long listing lines).
A test compares the chain's instance order with spice/tsense.spice, and the
mismatch, model and nodeset benches list tsense_lvlup among their cells. The
model bench at tt moved by little (model_agreement 0.0167 C, fine_error
0.247 C, fine_noise 0.265 C in `signoff sim signoff/tsense.toml model
--corner tt`), and the nodesets were rewritten with `make chain-nodeset`.

With the same draw, the model and the transistors agree sample by sample
(doc/crossings.md, `make mismatch-crossing`). The mismatch row's 30 samples
are now the very draws of the transistor run at its point, so the two sigmas
can be set side by side.
