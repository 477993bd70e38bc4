# margins bench: comparator stacks can't be probed on the extracted core

## Symptom

With the layout key for tsense_core in signoff/tsense.toml, the margins bench
stops with `no such device or model name n.xcore.xpt.xmtail.nsg13_hv_nmos`
and 30 more errors, so stack_margin is not measured
(`signoff sim signoff/tsense.toml margins --corner ss_cold`, extracted core).
On the schematic the bench runs as before.

## Cause

The bench reads V_DS and V_DSsat of the comparators' devices by their
schematic names (`@n.xcore.xpt.xmtail...`). The extracted netlist of the core
is flat and its devices are renumbered, and the drawn pair and loads are
split into halves, so those names do not exist. Only nets keep their
schematic names (xpt_tail).

## Fix

Not made here, because the bench belongs to the comparator and front-end
work. The comparator part of the bench can take its stack margins from a
tsense_cmp instance of its own, biased like the core, while the front end
and mirror keep their probes. Until then stack_margin is open on the
extracted core.
