tsense_mirror steering: sink current through the ref to meas switch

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

* ref high from 2 us to 12 us, meas from 12 us to 20 us, both through shifters
Vref_in ref_stim 0 pulse(0 {vdig} 2u 2n 2n 10u 40u)
Rref_in ref_stim ref_buf_in 1k
Xref_buf ref_vddd ref_buf_in vddd 0 sg13g2_buf_1
Xref_shift vdda vddd 0 ref_vddd ref ref_unused tsense_lvlup
Vmeas_in meas_stim 0 pulse(0 {vdig} 12u 2n 2n 8u 40u)
Rmeas_in meas_stim meas_buf_in 1k
Xmeas_buf meas_vddd meas_buf_in vddd 0 sg13g2_buf_1
Xmeas_shift vdda vddd 0 meas_vddd meas meas_unused tsense_lvlup

* ramp nodes held near V_REF
Vsnk_pt snk_pt 0 {vdd - 0.35}
Vsnk_ct snk_ct 0 {vdd - 0.35}
Vsnk_ref snk_ref 0 {vdd - 0.35}

Xdut vdda 0 ipt ict snk_pt snk_ct snk_ref ref meas tsense_mirror

.control
save v(vdda_src) v(ref) v(meas) v(xdut.vcas) i(Vsnk_pt) i(Vsnk_ct) i(Vsnk_ref)
save @n.xdut.xmpt_sink.nsg13_hv_nmos[ids] @n.xdut.xmct_sink.nsg13_hv_nmos[ids]
tran 2n 22u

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
meas tran t_ref when v(ref)=half rise=1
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
.endc
.end
