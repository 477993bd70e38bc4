# Controller: a start right after done was held off

**Symptom.** The first run of the logic bench (benches/logic_tb.sv, the
controller RTL inside the real-number model, in Icarus) stopped at its 50 ms
time limit with one reading ended on each of its three models. Each model's
start had been raised on the falling clock edge right after done and held
until busy, as a host that polls done would do.

**Cause.** The controller always passed through its release state after the
last conversion and waited there for start to fall, so that a start held
high gives one reading. A start raised in that one cycle looked exactly like
a held one, and a host that waits for busy before dropping start then waits
forever.

**Fix.** The last conversion now goes to release only when start is still
high at that clock edge, and straight to idle otherwise. A start held
through the reading still gives one reading (the bench checks both), and a
start raised in the cycle after done begins the next one. The same bench
then ended all eleven readings with `failures = 0`.
