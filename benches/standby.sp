tsense analog blocks: rail current in power-down

.include $ROOT/spice/tsense_analog.spice

Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd 0 {vdig}

* The controller in power-down holds rst high and ref, meas and swap low.
* pd rises at 5 us, after the front end has come up from its operating point.
Vpd pd_src 0 pwl(0 0 5u 0 5.1u {vdig})
Vrst rst_src 0 {vdig}
Xbuf_rst rst_d rst_src vddd 0 sg13g2_buf_1
Xbuf_pd pd_d pd_src vddd 0 sg13g2_buf_1

Xdut vdda vddd 0 rst_d 0 0 0 pd_d out_pt out_ct tsense_analog
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
save i(Vdda) i(Vddd) v(pd_d) v(xdut.xfe.start) v(xdut.ipt) v(xdut.xfe.pg)
tran 100n 65u

* mean VDDA current over the last 5 us, after pd has been high for 55 us
meas tran charge integ i(Vdda) from=60u to=65u
let standby_na = -charge / 5u * 1e9
meas tran charge_d integ i(Vddd) from=60u to=65u
let standby_vddd_na = -charge_d / 5u * 1e9
print standby_na standby_vddd_na
.endc
.end
