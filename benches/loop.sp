tsense front end: phase margin of the base-node loop

.include $ROOT/build/xschem/tsense_fe_loop.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}

* front end with the loop probe between MPB and the base node
Xdut vdda 0 0 vdda ipt ict icmp1 icmp2 tsense_fe_loop

* next stages: the mirror idling and the core held in reset
Xmirror vdda 0 ipt ict vpt vct vref 0 0 0 tsense_mirror
Xcore vdda vddd 0 vpt vct vref 0 0 vdda vdda icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
op

* Tian's two runs at the probe between the driver and the base node:
* voltage injection, then current injection
alter @v.xdut.vloop[acmag] = 1
alter @i.xdut.iloop[acmag] = 0
ac dec 20 0.01 100meg
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
ac dec 20 0.01 100meg

* The driver is a PMOS drain, so the loop is taken as unilateral at the
* probe: T = (B - C) / (1 + C - B), with B the base node's voltage under
* voltage injection and C the probe's current under current injection.
let b = ac1.v(xdut.base)
let c = ac2.v.xdut.vloop#branch
let loop_gain = (b - c) / (1 + c - b)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = gain_db[0]
let unity_khz = unity_hz / 1e3
print phase_margin_deg unity_khz dc_gain_db
.endc
.end
