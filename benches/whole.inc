* whole circuit, one reading after power-up; the including deck sets
* run_cycles and drives test and pd
.include $ROOT/spice/tsense_analog.spice
.include $ROOT/spice/tsense.spice

* KLU solves these long transients about 7% faster than the default sparse solver
.option klu
* A reading needs about a thousandth of a cycle in D, not the 1e-4 of the
* sign-off configuration that the other benches keep; 1e-3 takes a third fewer
* time points and moved D by at most 0.0011 cycles (doc/notes/ci-time.md)
.option reltol=1e-3

.param t_start=100u
.param t_stop={t_start + run_cycles/fclk}

* rails ramp up in 10 us through a source resistance
Vdda vdda_src 0 pwl(0 0 10u {vdd})
Rdda vdda_src vdda 10
Vddd vddd_src 0 pwl(0 0 10u {vdig})
Rddd vddd_src vddd 10

* clock, reset and start from the bench, with real edges and a source resistance
* The clock starts shortly before start: its edges set most of the run's time
* steps, and the controller waits in reset or idle until then.
Vclk clk_src 0 pulse(0 {vdig} {t_start - 2u} 2n 2n {0.5/fclk - 2n} {1/fclk})
Rclk clk_src clk 50
* The clock pin drives only the controller's input bridge, which has no
* capacitance. A 10 fF pin load here shaped the 2 ns edge by under a
* picosecond, but its charge at each edge corner set about 30% of a reading's
* time points, so the pin is left unloaded (doc/notes/ci-time.md).
Vrst rst_src 0 pwl(0 0 20u 0 20.002u {vdig})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 2n} {vdig})
Rstart start_src start 1k
Vfine fine 0 0

Xdut vdda vddd 0 clk rst_n start fine test pd busy done err valid
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9
+ data_0 data_1 data_2 data_3 data_4 data_5 data_6 data_7 data_8 data_9
+ data_10 data_11 data_12 data_13 data_14 data_15 tsense

* done drives an RC load whose node ends the run (stop when) about three
* cycles after done, once data and valid can be read
Rdone done done_late 100k
Cdone done_late 0 10p

.tran 100n {t_stop}
