tsense_mirror steering: the ref to meas switch, and each sink alone on the reference

Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd_src 0 {vdig}
Rddd vddd_src vddd 10
Vbank bank 0 {vdd}

* input currents from long PMOS mirrors, as the front end's outputs
Iref_pt pt_gate 0 50n
Xpt_diode pt_gate pt_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Xpt_out ipt pt_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Iref_ct ct_gate 0 62n
Xct_diode ct_gate ct_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Xct_out ict ct_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1

* Both reference controls high from 2 us to 12 us, meas from 12 us to 20 us,
* then ref_pt alone from 22 us to 30 us and ref_ct alone from 32 us to 40 us,
* each control through its own shifter
Vref_pt_in ref_pt_stim 0 pwl(0 0 2u 0 2.002u {vdig} 12u {vdig} 12.002u 0
+ 22u 0 22.002u {vdig} 30u {vdig} 30.002u 0)
Rref_pt_in ref_pt_stim ref_pt_buf_in 1k
Xref_pt_buf ref_pt_vddd ref_pt_buf_in vddd 0 sg13g2_buf_1
Xref_pt_shift vdda vddd 0 ref_pt_vddd ref_pt ref_pt_unused tsense_lvlup
Vref_ct_in ref_ct_stim 0 pwl(0 0 2u 0 2.002u {vdig} 12u {vdig} 12.002u 0
+ 32u 0 32.002u {vdig} 40u {vdig} 40.002u 0)
Rref_ct_in ref_ct_stim ref_ct_buf_in 1k
Xref_ct_buf ref_ct_vddd ref_ct_buf_in vddd 0 sg13g2_buf_1
Xref_ct_shift vdda vddd 0 ref_ct_vddd ref_ct ref_ct_unused tsense_lvlup
Vmeas_in meas_stim 0 pulse(0 {vdig} 12u 2n 2n 8u 40u)
Rmeas_in meas_stim meas_buf_in 1k
Xmeas_buf meas_vddd meas_buf_in vddd 0 sg13g2_buf_1
Xmeas_shift vdda vddd 0 meas_vddd meas meas_unused tsense_lvlup

* ramp nodes held near V_REF
Vsnk_pt snk_pt 0 {vdd - 0.35}
Vsnk_ct snk_ct 0 {vdd - 0.35}
Vsnk_ref snk_ref 0 {vdd - 0.35}

Xdut vdda 0 ipt ict snk_pt snk_ct snk_ref ref_pt ref_ct meas tsense_mirror

.control
save v(vdda_src) v(ref_pt) v(ref_ct) v(meas) v(xdut.vcas) i(Vsnk_pt) i(Vsnk_ct) i(Vsnk_ref)
save @n.xdut.xmpt_sink.nsg13_hv_nmos[ids] @n.xdut.xmct_sink.nsg13_hv_nmos[ids]
save @n.xdut.xmpt_to_idle.nsg13_hv_nmos[ids] @n.xdut.xmct_to_idle.nsg13_hv_nmos[ids]
tran 2n 42u

let into_pt = -i(Vsnk_pt)
let into_ref = -i(Vsnk_ref)
let bottom_pt = @n.xdut.xmpt_sink.nsg13_hv_nmos[ids]
let bottom_ct = @n.xdut.xmct_sink.nsg13_hv_nmos[ids]
let half = v(vdda_src)[0] / 2

* settling of the pt capacitor current after meas rises
meas tran t_meas when v(meas)=half rise=1
meas tran final_pt avg into_pt from=18u to=19.9u
let error_pt = abs(into_pt - final_pt)
let band_pt = final_pt * 1e-3
meas tran t_pt_last when error_pt=band_pt cross=last from=12u to=19.9u
let settle_meas = (t_pt_last - t_meas) * 1e6
echo "settle_meas_us = $&settle_meas"

* settling of the summed reference current after ref rises
meas tran t_ref when v(ref_pt)=half rise=1
meas tran final_ref avg into_ref from=10u to=11.9u
let error_ref = abs(into_ref - final_ref)
let band_ref = final_ref * 1e-3
meas tran t_ref_last when error_ref=band_ref cross=last from=2u to=11.9u
let settle_ref = (t_ref_last - t_ref) * 1e6
echo "settle_ref_us = $&settle_ref"

* bottom currents through all three switches, against their settled value
meas tran min_pt min bottom_pt from=1u to=21.9u
meas tran min_ct min bottom_ct from=1u to=21.9u
meas tran final_bottom_pt avg bottom_pt from=18u to=19.9u
meas tran final_bottom_ct avg bottom_ct from=18u to=19.9u
let dip = min_pt / final_bottom_pt
if min_ct / final_bottom_ct < dip
  let dip = min_ct / final_bottom_ct
end
let dip_pct = dip * 100
echo "sink_min_pct = $&dip_pct"

* capacitor current a microsecond after the switch
meas tran late_pt find into_pt at=13.1u
let late_error = (late_pt / final_pt - 1) * 100
echo "late_error_pct = $&late_error"

* vcas disturbance when a line is charged
meas tran vcas_min min v(xdut.vcas) from=11.5u to=14u
meas tran vcas_final find v(xdut.vcas) at=19.9u
let vcas_dip = (vcas_final - vcas_min) * 1000
echo "vcas_dip_mv = $&vcas_dip"

* One sink alone on C_ref. Its share of the summed reference current should
* match the bottoms' share (1/(1+x) for the PTAT sink), and the other sink's
* bottom current should all flow through its idle cascode.
let idle_pt = @n.xdut.xmpt_to_idle.nsg13_hv_nmos[ids]
let idle_ct = @n.xdut.xmct_to_idle.nsg13_hv_nmos[ids]
meas tran ref_bottom_pt avg bottom_pt from=10u to=11.9u
meas tran ref_bottom_ct avg bottom_ct from=10u to=11.9u

meas tran final_ref_pt avg into_ref from=28u to=29.9u
meas tran idle_ct_in_pt avg idle_ct from=28u to=29.9u
meas tran bottom_ct_in_pt avg bottom_ct from=28u to=29.9u
let ref_share_pt = final_ref_pt / final_ref
let ref_share_pt_error = (ref_share_pt / (ref_bottom_pt / (ref_bottom_pt + ref_bottom_ct)) - 1) * 100
let idle_ct_pct = idle_ct_in_pt / bottom_ct_in_pt * 100
echo "ref_share_pt = $&ref_share_pt"
echo "ref_share_pt_error_pct = $&ref_share_pt_error"
echo "idle_ct_pct = $&idle_ct_pct"

meas tran final_ref_ct avg into_ref from=38u to=39.9u
meas tran idle_pt_in_ct avg idle_pt from=38u to=39.9u
meas tran bottom_pt_in_ct avg bottom_pt from=38u to=39.9u
let ref_share_ct = final_ref_ct / final_ref
let ref_share_ct_error = (ref_share_ct / (ref_bottom_ct / (ref_bottom_pt + ref_bottom_ct)) - 1) * 100
let idle_pt_pct = idle_pt_in_ct / bottom_pt_in_ct * 100
echo "ref_share_ct = $&ref_share_ct"
echo "ref_share_ct_error_pct = $&ref_share_ct_error"
echo "idle_pt_pct = $&idle_pt_pct"
.endc
.end
