tsense front end: start-up from a 10 us supply ramp

* rails ramp together through a source resistance
Vdda vdda_src 0 dc 0 pwl(0 0 10u {vdd})
Rdda vdda_src vdda 100
Vddd vddd_src 0 dc 0 pwl(0 0 10u {vdig})
Rddd vddd_src vddd 100

* front end with ammeters on its outputs
Xdut vdda 0 ipt_out ict_out icmp1 icmp2 tsense_fe
Vipt ipt_out ipt 0
Vict ict_out ict 0

* next stages: the mirror idling and the core held in reset
Xmirror vdda 0 ipt ict vpt vct vref 0 0 tsense_mirror
Xcore vdda vddd 0 vpt vct vref 0 0 vdda icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
save i(Vipt) i(Vict) v(xdut.start) v(vdda_src) v(vddd_src)
tran 50n 150u

* settled once I_pt stays within 1% of its value at the end
let ipt = i(Vipt)
let final = ipt[length(ipt) - 1]
let band = abs(ipt - final) - 0.01 * abs(final)
meas tran settle when band=0 cross=last
let settle_us = settle * 1e6
let ipt_na = final * 1e9
print settle_us ipt_na

* the start-up leg's residual, from the operating point at full supply
let vdda_end = v(vdda_src)[length(ipt) - 1]
let vddd_end = v(vddd_src)[length(ipt) - 1]
alter Vdda dc = $&vdda_end
alter Vddd dc = $&vddd_end
op
* both kick devices, on the pair's and on the driver's side
let residual_na = (abs(@n.xdut.xms1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xms3.nsg13_hv_nmos[ids])) * 1e9
let ipt_op_na = i(Vipt) * 1e9
print residual_na ipt_op_na
.endc
.end
