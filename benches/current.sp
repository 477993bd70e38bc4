tsense whole circuit: one fast-mode reading and the analog rail current

.param fclk=4e6
.include $ROOT/benches/whole.inc
.save i(Vdda) v(busy) v(done) v(done_late) v(clk) v(xdut.rst_d) v(xdut.ref_d) v(xdut.meas_d) v(xdut.swap_d) v(xdut.cmp_pt) v(xdut.cmp_ct)

.control
set num_threads=1
echo fclk_run = 4e6
stop when v(done_late) > 0.5
run

* mean rail current from start to done
meas tran t_begin when v(busy)=0.5 rise=1
meas tran t_end when v(done)=0.5 rise=1
meas tran charge integ i(Vdda) from=t_begin to=t_end
let idd_ua = -charge / (t_end - t_begin) * 1e6
let reading_us = (t_end - t_begin) * 1e6
print idd_ua reading_us

* waveforms for the reading's own figures
let rst = v(xdut.rst_d)
let ref = v(xdut.ref_d)
let meas = v(xdut.meas_d)
let swap = v(xdut.swap_d)
let out_pt = v(xdut.cmp_pt)
let out_ct = v(xdut.cmp_ct)
let done = v(done)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata reading.txt clk rst ref meas swap out_pt out_ct done
.endc
.end
