* tsense analog top: front end, mirror, core and the control level shifters

.subckt tsense_analog VDDA VDDD VSS rst ref_pt ref_ct meas swap pd out_pt out_ct

* controls up to VDDA
Xlv_rst VDDA VDDD VSS rst rst_a rstb tsense_lvlup
Xlv_ref_pt VDDA VDDD VSS ref_pt ref_pt_a ref_pt_b tsense_lvlup
Xlv_ref_ct VDDA VDDD VSS ref_ct ref_ct_a ref_ct_b tsense_lvlup
Xlv_meas VDDA VDDD VSS meas meas_a meas_b tsense_lvlup
Xlv_swap VDDA VDDD VSS swap swap_a swap_b tsense_lvlup
Xlv_pd VDDA VDDD VSS pd pd_a pd_b tsense_lvlup

* current chain
Xfe VDDA VSS pd_a pd_b ipt ict icmp1 icmp2 tsense_fe
Xmirror VDDA VSS ipt ict vpt vct vref ref_pt_a ref_ct_a meas_a tsense_mirror

* integrators and comparators
Xcore VDDA VDDD VSS vpt vct vref rstb swap_a swap_b pd_b icmp1 icmp2 out_pt out_ct tsense_core

* wire loads and wells
Xloads VSS ipt ict icmp1 icmp2 vpt vct vref rstb ref_pt_a ref_ct_a meas_a swap_a swap_b
+ pd_a pd_b out_pt out_ct tsense_analog_loads

.ends tsense_analog

* The model's block runs carry the same loads, so they sit in a cell of their own.
.subckt tsense_analog_loads VSS ipt ict icmp1 icmp2 vpt vct vref rstb ref_pt_a ref_ct_a meas_a
+ swap_a swap_b pd_a pd_b out_pt out_ct

* Estimated wire loads. The ramp and reference wires are drawn with lengths
* in the ratio of their capacitors (1:1:2), so their load keeps C_ref = 2 C_pt.
Cw_ipt ipt VSS 20f
Cw_ict ict VSS 20f
Cw_icmp1 icmp1 VSS 30f
Cw_icmp2 icmp2 VSS 30f
Cw_vpt vpt VSS 25f
Cw_vct vct VSS 25f
Cw_vref vref VSS 50f
Cw_rstb rstb VSS 20f
Cw_ref_pt ref_pt_a VSS 20f
Cw_ref_ct ref_ct_a VSS 20f
Cw_meas meas_a VSS 20f
Cw_swap swap_a VSS 20f
Cw_swapb swap_b VSS 20f
Cw_pd pd_a VSS 20f
Cw_pdb pd_b VSS 20f
Cw_out_pt out_pt VSS 10f
Cw_out_ct out_ct VSS 10f

* n-well to substrate of each comparator's swap-switch well (on its ramp) and
* dummy well (on vref), which neither the models nor the extraction carry
Cnw_vpt vpt VSS 40f
Cnw_vct vct VSS 40f
Cnw_vref vref VSS 80f

.ends tsense_analog_loads
