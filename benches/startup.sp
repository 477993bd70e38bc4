tsense front end: start-up from a 10 us supply ramp

* rails ramp together through a source resistance
Vdda vdda_src 0 dc 0 pwl(0 0 10u {vdd})
Rdda vdda_src vdda 100
Vddd vddd_src 0 dc 0 pwl(0 0 10u {vdig})
Rddd vddd_src vddd 100

* front end with ammeters on its outputs
Xdut vdda 0 0 vdda ipt_out ict_out icmp1 icmp2 tsense_fe
Vipt ipt_out ipt 0
Vict ict_out ict 0

* next stages: the mirror idling and the core held in reset
Xmirror vdda 0 ipt ict vpt vct vref 0 0 0 tsense_mirror
Xcore vdda vddd 0 vpt vct vref 0 0 vdda vdda icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
save i(Vipt) i(Vict) v(xdut.start) v(xdut.col1) @n.xdut.xms1.nsg13_hv_nmos[ids] @n.xdut.xms3.nsg13_hv_nmos[ids]
tran 50n 150u

* settled once I_pt stays within 1% of its value at the end
let ipt = i(Vipt)
let final = ipt[length(ipt) - 1]
let band = abs(ipt - final) - 0.01 * abs(final)
meas tran settle when band=0 cross=last
let settle_us = settle * 1e6
let ipt_na = final * 1e9
print settle_us ipt_na

* the kick's overshoot: the I_pt peak, and Q1's collector once it has first
* come up to its operating level, which must stay clear of saturation
let ipt_peak_na = vecmax(ipt) * 1e9
let ipt_peak_ratio = vecmax(ipt) / final
let col1 = v(xdut.col1)
let col1_up = col1 - 0.8 * col1[length(col1) - 1]
meas tran t_col1_up when col1_up=0 rise=1
meas tran col1_low min col1 from=t_col1_up to=150u
let col1_min_mv = col1_low * 1e3
print ipt_peak_na ipt_peak_ratio col1_min_mv

* the start-up leg's residual once running, at the end of the run; a fresh
* operating point can fall back to a transient one and land short of the
* running state, so the transient's own end is read instead
let kick = abs(@n.xdut.xms1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xms3.nsg13_hv_nmos[ids])
let residual_na = kick[length(kick) - 1] * 1e9
print residual_na
.endc
.end
