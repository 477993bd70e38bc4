tsense front end, mirror and core: V_REF drop after the reference phase

* clock of the reference phase, swept with --at fclk=...
.param fclk=4e6

* the estimated wire and well loads of the analog top
.include $ROOT/spice/tsense_analog.spice

Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd 0 {vdig}

* fclk as a node, so that the control section can read it
Vfclk fclk_v 0 {fclk}

* front end with ammeters on its outputs into the mirror
Xfe vdda 0 0 vdda ipt_fe ict_fe icmp1 icmp2 tsense_fe
Vipt ipt_fe ipt 0
Vict ict_fe ict 0
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref ref_a ref_a meas_a tsense_mirror
Xcore vdda vddd 0 vpt vct vref rstb swap swapb vdda icmp1 icmp2 out_pt out_ct tsense_core
Xloads 0 ipt ict icmp1 icmp2 vpt vct vref rstb ref_a ref_a meas_a swap swapb 0 vdda
+ out_pt out_ct tsense_analog_loads
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

* sink currents read on their way to the capacitors
Vsnk_pt vpt snk_pt 0
Vsnk_ct vct snk_ct 0
Vsnk_ref vref snk_ref 0

* Controls at VDDA levels through 1 kohm with 2 ns edges, as the level
* shifters give them. The reset is asserted from the start, so the operating
* point has every capacitor at VDDA and the sinks idling into VDDA. Reset
* for 16 cycles, then the reference phase for 128 cycles, then 8 cycles idle
* with V_REF held.
Vrstb rstb_src 0 pwl(0 0 {16/fclk} 0 {16/fclk + 2n} {vdd})
Rrstb rstb_src rstb 1k
Vref ref_src 0 pwl(0 0 {16/fclk} 0 {16/fclk + 2n} {vdd} {144/fclk} {vdd} {144/fclk + 2n} 0)
Rref ref_src ref_a 1k
Vmeas meas_src 0 0
Rmeas meas_src meas_a 1k
Vswap swap_src 0 0
Rswap swap_src swap 1k
Vswapb swapb_src 0 {vdd}
Rswapb swapb_src swapb 1k

.option itl1=1000 itl2=1000

.control
set num_threads=1
save v(vdda) v(vref) v(fclk_v) i(Vsnk_ref) i(Vipt) i(Vict)
* the run's length from fclk, read at the operating point
op
let t_stop = 152 / v(fclk_v)
tran 10n $&t_stop 0 100n
let fclk = v(fclk_v)[0]
let t_ref = 16 / fclk
let t_end = 144 / fclk

* the reference current over cycles 16 to 112 of the phase, clear of its
* edges; the measures print nothing, the figures follow in their units
let win_from = t_ref + 16 / fclk
let win_to = t_ref + 112 / fclk
meas tran i_ref avg i(Vsnk_ref) from=$&win_from to=$&win_to > /dev/null
meas tran i_pt avg i(Vipt) from=$&win_from to=$&win_to > /dev/null
meas tran i_ct avg i(Vict) from=$&win_from to=$&win_to > /dev/null

* V_REF at the end of the phase and held 4 cycles after it
let t_held = t_end + 4 / fclk
meas tran at_end find v(vref) at=$&t_end > /dev/null
meas tran held find v(vref) at=$&t_held > /dev/null
meas tran rail find v(vdda) at=$&t_held > /dev/null

let vref_drop_v = rail - held
let vref_drop_end_v = rail - at_end
let i_ref_na = i_ref * 1e9
let i_pt_na = i_pt * 1e9
let i_ct_na = i_ct * 1e9
let copy_ratio = i_ref / (i_pt + i_ct)
let cref_eff_pf = i_ref * (128 / fclk) / vref_drop_v * 1e12
let fclk_mhz = fclk / 1e6
echo "fclk_mhz = $&fclk_mhz"
echo "vref_drop_v = $&vref_drop_v"
echo "vref_drop_end_v = $&vref_drop_end_v"
echo "i_ref_na = $&i_ref_na"
echo "i_pt_na = $&i_pt_na"
echo "i_ct_na = $&i_ct_na"
echo "copy_ratio = $&copy_ratio"
echo "cref_eff_pf = $&cref_eff_pf"
.endc
.end
