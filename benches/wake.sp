tsense front end: wake-up after power-down

Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 100
Vddd vddd 0 {vdig}

* pd rises at 5 us and falls at 60 us, through a kit buffer and the pd level
* shifter, as in the analog top. The run starts from the operating point with
* pd low, because an operating point in power-down fails to converge.
Vpd pd_src 0 pwl(0 0 5u 0 5.1u {vdig} 60u {vdig} 60.1u 0)
Xbuf_pd pd_d pd_src vddd 0 sg13g2_buf_1
Xlv_pd vdda vddd 0 pd_d pd_a pd_b tsense_lvlup

* front end with ammeters on its outputs
Xdut vdda 0 pd_a pd_b ipt_out ict_out icmp1 icmp2 tsense_fe
Vipt ipt_out ipt 0
Vict ict_out ict 0

* next stages: the mirror idling and the core held in reset
Xmirror vdda 0 ipt ict vpt vct vref 0 0 0 tsense_mirror
Xcore vdda vddd 0 vpt vct vref 0 0 vdda pd_b icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
save i(Vipt) i(Vict) v(xdut.start) v(xdut.col1) v(pd_a)
tran 50n 210u

* settled once I_pt stays within 1% of its value at the end, timed from pd's fall
let ipt = i(Vipt)
let final = ipt[length(ipt) - 1]
let band = abs(ipt - final) - 0.01 * abs(final)
meas tran settle when band=0 cross=last
let wake_us = settle * 1e6 - 60
let ipt_na = final * 1e9
meas tran ipt_peak max ipt from=60u to=210u
let ipt_peak_ratio = ipt_peak / final
print wake_us ipt_na ipt_peak_ratio
.endc
.end
