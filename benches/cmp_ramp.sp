tsense_core comparators: delay on slow ramps through a held V_REF

* rails through a small source resistance
* bias and output buffers have their own feeds, so the core's currents read alone
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd_src 0 {vdig}
Rddd vddd_src vddd 10
Vbias vbias_src 0 {vdd}
Vbuf vbuf_src 0 {vdig}
Rbuf vbuf_src vbuf 10

* run settings, changed by alterparam between runs
.param swapped=0
.param slope_pt=11.1e3
.param slope_ct=13.9e3

* sinks sized from the corner's cap_cmim, plus about 80 fF of wire, switch
* junctions and comparator inputs
.param unit_cap={cap_carea*25.8*25.8 + 40e-18*2*(25.8+25.8)}
.param ramp_cap={4*unit_cap + 80f}

* front-end bias currents, each with the output capacitance of a PMOS source
Ibias1 vbias_src ibias1 100n
Cbias1 vbias_src ibias1 0.2p
Ibias2 vbias_src ibias2 100n
Cbias2 vbias_src ibias2 0.2p

* controls at VDDA levels through 1 kohm with 2 ns edges
* reset for 16 cycles of 4 MHz, from 0.5 us to 4.5 us
Vrstb rstb_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 4.5u 0 4.502u {vdd})
Rrstb rstb_src rstb 1k
Vswap swap_src 0 pwl(0 {vdd*(1-swapped)} 0.2u {vdd*(1-swapped)} 0.202u {vdd*swapped})
Rswap swap_src swap 1k
Vswapb swapb_src 0 pwl(0 {vdd*swapped} 0.2u {vdd*swapped} 0.202u {vdd*(1-swapped)})
Rswapb swapb_src swapb 1k

* reference phase, 128 cycles of 4 MHz at 100 nA on C_ref
Iref vref 0 pwl(0 0 4.6u 0 4.602u 100n 36.6u 100n 36.602u 0)

* ramps from 40 us on
Ipt vpt 0 pwl(0 0 40u 0 40.002u {slope_pt*ramp_cap})
Ict vct 0 pwl(0 0 40u 0 40.002u {slope_ct*ramp_cap})

Xdut vdda vddd 0 vpt vct vref rstb swap swapb ibias1 ibias2 out_pt out_ct tsense_core

* each output drives a kit buffer on VDDD
Xload_pt buf_pt out_pt vbuf 0 sg13g2_buf_1
Xload_ct buf_ct out_ct vbuf 0 sg13g2_buf_1

* the array starts discharged, so that the reset has work to do
.ic v(vref)=0.3 v(vpt)=0.3 v(vct)=0.3

.control
save v(vdda) v(vddd_src) v(vref) v(vpt) v(vct) v(out_pt) v(out_ct) i(Vdda) i(Vddd)

* Four runs: slopes 11.1 and 13.9, then 12.5 on both, each in both swap
* states. Measures get new names in every run, so one that fails leaves no
* value behind and voids the run where it is used.

* 11.1 and 13.9 mV/us, swap low
tran 10n 83u 0 20n
let half_a = v(vddd_src)[0] / 2
meas tran reset_a find v(vdda) at=4.49u
meas tran reset_node_a find v(vref) at=4.49u
meas tran rail_a find v(vdda) at=39u
meas tran held_a find v(vref) at=39u
meas tran idd_a avg i(Vdda) from=38u to=40u
meas tran iddd_a avg i(Vddd) from=38u to=40u
meas tran pt_start_a find v(vpt) at=50u
meas tran pt_end_a find v(vpt) at=60u
meas tran ct_start_a find v(vct) at=50u
meas tran ct_end_a find v(vct) at=60u
meas tran cross_pt_a when v(vpt)=v(vref) td=40u
meas tran cross_ct_a when v(vct)=v(vref) td=40u
meas tran edge_pt_a when v(out_pt)=half_a td=40u rise=1
meas tran edge_ct_a when v(out_ct)=half_a td=40u rise=1
let reset_residual_a = (reset_a - reset_node_a) * 1e3
let vref_drop_a = rail_a - held_a
let idd_cmp_a = -idd_a / 2 * 1e6
let iddd_static_a = -iddd_a * 1e9
let slope_pt_a = (pt_start_a - pt_end_a) / 10e-3
let slope_ct_a = (ct_start_a - ct_end_a) / 10e-3
let delay_11_a = (edge_pt_a - cross_pt_a) * 1e9
let delay_139_a = (edge_ct_a - cross_ct_a) * 1e9
let delay_diff_a = delay_139_a - delay_11_a
echo "reset_residual_mv = $&reset_residual_a"
echo "vref_drop_v = $&vref_drop_a"
echo "slope_pt_mv_us = $&slope_pt_a"
echo "slope_ct_mv_us = $&slope_ct_a"
echo "idd_cmp_swap0_ua = $&idd_cmp_a"
echo "idd_cmp_ua = $&idd_cmp_a"
echo "iddd_static_swap0_na = $&iddd_static_a"
echo "delay_11_swap0_ns = $&delay_11_a"
echo "delay_139_swap0_ns = $&delay_139_a"
echo "delay_diff_swap0_ns = $&delay_diff_a"
echo "delay_11_ns = $&delay_11_a"
echo "delay_139_ns = $&delay_139_a"
echo "delay_diff_ns = $&delay_diff_a"

* the same, swap high
alterparam swapped=1
reset
tran 10n 83u 0 20n
let half_b = v(vddd_src)[0] / 2
meas tran idd_b avg i(Vdda) from=38u to=40u
meas tran iddd_b avg i(Vddd) from=38u to=40u
meas tran cross_pt_b when v(vpt)=v(vref) td=40u
meas tran cross_ct_b when v(vct)=v(vref) td=40u
meas tran edge_pt_b when v(out_pt)=half_b td=40u fall=1
meas tran edge_ct_b when v(out_ct)=half_b td=40u fall=1
let idd_cmp_b = -idd_b / 2 * 1e6
let iddd_static_b = -iddd_b * 1e9
let delay_11_b = (edge_pt_b - cross_pt_b) * 1e9
let delay_139_b = (edge_ct_b - cross_ct_b) * 1e9
let delay_diff_b = delay_139_b - delay_11_b
echo "idd_cmp_swap1_ua = $&idd_cmp_b"
echo "idd_cmp_ua = $&idd_cmp_b"
echo "iddd_static_swap1_na = $&iddd_static_b"
echo "delay_11_swap1_ns = $&delay_11_b"
echo "delay_139_swap1_ns = $&delay_139_b"
echo "delay_diff_swap1_ns = $&delay_diff_b"
echo "delay_11_ns = $&delay_11_b"
echo "delay_139_ns = $&delay_139_b"
echo "delay_diff_ns = $&delay_diff_b"

* 12.5 mV/us on both, swap low
alterparam swapped=0
alterparam slope_pt=12.5e3
alterparam slope_ct=12.5e3
reset
tran 10n 83u 0 20n
let half_c = v(vddd_src)[0] / 2
meas tran cross_pt_c when v(vpt)=v(vref) td=40u
meas tran cross_ct_c when v(vct)=v(vref) td=40u
meas tran edge_pt_c when v(out_pt)=half_c td=40u rise=1
meas tran edge_ct_c when v(out_ct)=half_c td=40u rise=1
let delay_125_pt_c = (edge_pt_c - cross_pt_c) * 1e9
let delay_125_ct_c = (edge_ct_c - cross_ct_c) * 1e9
echo "delay_125_swap0_ns = $&delay_125_pt_c"
echo "delay_125_ct_swap0_ns = $&delay_125_ct_c"
echo "delay_125_ns = $&delay_125_pt_c"
echo "delay_125_ns = $&delay_125_ct_c"

* 12.5 mV/us on both, swap high
alterparam swapped=1
reset
tran 10n 83u 0 20n
let half_d = v(vddd_src)[0] / 2
meas tran cross_pt_d when v(vpt)=v(vref) td=40u
meas tran cross_ct_d when v(vct)=v(vref) td=40u
meas tran edge_pt_d when v(out_pt)=half_d td=40u fall=1
meas tran edge_ct_d when v(out_ct)=half_d td=40u fall=1
let delay_125_pt_d = (edge_pt_d - cross_pt_d) * 1e9
let delay_125_ct_d = (edge_ct_d - cross_ct_d) * 1e9
echo "delay_125_swap1_ns = $&delay_125_pt_d"
echo "delay_125_ct_swap1_ns = $&delay_125_ct_d"
echo "delay_125_ns = $&delay_125_pt_d"
echo "delay_125_ns = $&delay_125_ct_d"
.endc
.end
