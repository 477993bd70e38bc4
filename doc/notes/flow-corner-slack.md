# Controller flow: the final report gives no slack for each corner

**Symptom.** The first run of `flow/run.sh` (stock ORFS flow, CORNERS = slow
fast) finished cleanly, but its final report `6_finish.rpt` and metrics
`6_report.json` hold only one worst setup slack and one worst hold slack over
both corners, with no corner named. A scratch OpenROAD session on the routed
database that asked for `report_worst_slack -corner slow` stopped with
STA-0562 (unknown flag), and `sta::find_corner` does not exist.

**Cause.** The OpenROAD build on this machine (26Q2) calls the timing corners
scenes. Its OpenSTA takes `-scenes` on `report_checks` and has no corner
option on `report_worst_slack`. The flow's `report_metrics` was written for one
corner at a time and does not loop over CORNERS for slack.

**Fix.** `flow/final_report.tcl` runs as POST_FINAL_REPORT_TCL. It appends to
`6_finish.rpt` one `report_checks -path_delay max|min -scenes CORNER -format
slack_only` table for each side and corner, under a section title in the
flow's own style. `flow/figures.py` takes the worst path group of each table
and the worst corner, and fails when a corner's table is missing or
unreadable. On the first clean run the tables gave 67.83 ns setup at slow and
0.12 ns hold at fast, which match the stock report's overall worst values.
