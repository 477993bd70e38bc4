tsense stacks: V_DS - V_DSsat of every device in the analog stacks

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}

* front end and mirror, sinks into ramp nodes held at their lowest (0.74 V)
Xfe vdda 0 0 vdda ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref ref_ctl ref_ctl meas_ctl tsense_mirror
Vref_ctl ref_ctl 0 pwl(0 0 1u 0 1.1u {vdd})
Vmeas_ctl meas_ctl 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
Vsnk_pt snk_pt 0 0.74
Vsnk_ct snk_ct 0 0.74
Vsnk_ref snk_ref 0 0.74

* Both comparators from the schematic's view of tsense_cmp, because the
* extracted core is flat and renumbered, so its devices have no names to
* probe. Extraction adds capacitance only and leaves these DC margins alone.
.include $ROOT/build/xschem/tsense_cmp_dc.spice

* comparators with every input at V_REF, cmp_drop below VDDA
.param cmp_drop=0.55
Xpt vdda vddd 0 vin vin swap swapb vdda icmp1 out_pt tsense_cmp_dc
Xct vdda vddd 0 vin vin swap swapb vdda icmp2 out_ct tsense_cmp_dc
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1
Vin vin 0 {vdd - cmp_drop}
Vswap swap 0 0
Vswapb swapb 0 {vdd}

.option itl1=1000 itl2=1000

.control
set num_threads=1
op

* front end: pair, base driver, output bank and its cascodes
let fe_mp1 = abs(@n.xfe.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmp1.nsg13_hv_pmos[vdss])
let fe_mp2 = abs(@n.xfe.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmp2.nsg13_hv_pmos[vdss])
let fe_mn3 = abs(@n.xfe.xmn3.nsg13_hv_nmos[vds]) - abs(@n.xfe.xmn3.nsg13_hv_nmos[vdss])
let fe_mpb = abs(@n.xfe.xmpb.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmpb.nsg13_hv_pmos[vdss])
let fe_mpo1 = abs(@n.xfe.xmpo1.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmpo1.nsg13_hv_pmos[vdss])
let fe_mpo2 = abs(@n.xfe.xmpo2.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmpo2.nsg13_hv_pmos[vdss])
let fe_mc1a = abs(@n.xfe.xmc1a.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc1a.nsg13_hv_pmos[vdss])
let fe_mc1b = abs(@n.xfe.xmc1b.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc1b.nsg13_hv_pmos[vdss])
let fe_mc2a = abs(@n.xfe.xmc2a.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc2a.nsg13_hv_pmos[vdss])
let fe_mc2b = abs(@n.xfe.xmc2b.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc2b.nsg13_hv_pmos[vdss])
let fe_mpo1_cas = abs(@n.xfe.xmpo1_cas.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmpo1_cas.nsg13_hv_pmos[vdss])
let fe_mpo2_cas = abs(@n.xfe.xmpo2_cas.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmpo2_cas.nsg13_hv_pmos[vdss])
let fe_mc1_cas = abs(@n.xfe.xmc1_cas.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc1_cas.nsg13_hv_pmos[vdss])
let fe_mc2_cas = abs(@n.xfe.xmc2_cas.nsg13_hv_pmos[vds]) - abs(@n.xfe.xmc2_cas.nsg13_hv_pmos[vdss])
let fe_mcas_sink = @n.xfe.xmcas_sink.nsg13_hv_nmos[vds] - @n.xfe.xmcas_sink.nsg13_hv_nmos[vdss]

* mirror inputs, bias and sinks steered to their own capacitors
let mir_pt_in_cas = @n.xmirror.xmpt_in_cas.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_in_cas.nsg13_hv_nmos[vdss]
let mir_pt_in = @n.xmirror.xmpt_in.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_in.nsg13_hv_nmos[vdss]
let mir_ct_in_cas = @n.xmirror.xmct_in_cas.nsg13_hv_nmos[vds] - @n.xmirror.xmct_in_cas.nsg13_hv_nmos[vdss]
let mir_ct_in = @n.xmirror.xmct_in.nsg13_hv_nmos[vds] - @n.xmirror.xmct_in.nsg13_hv_nmos[vdss]
let mir_pt_sink = @n.xmirror.xmpt_sink.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_sink.nsg13_hv_nmos[vdss]
let mir_ct_sink = @n.xmirror.xmct_sink.nsg13_hv_nmos[vds] - @n.xmirror.xmct_sink.nsg13_hv_nmos[vdss]
let mir_pt_to_cap = @n.xmirror.xmpt_to_cap.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_to_cap.nsg13_hv_nmos[vdss]
let mir_ct_to_cap = @n.xmirror.xmct_to_cap.nsg13_hv_nmos[vds] - @n.xmirror.xmct_to_cap.nsg13_hv_nmos[vdss]
let mir_bias_copy = @n.xmirror.xmbias_copy.nsg13_hv_nmos[vds] - @n.xmirror.xmbias_copy.nsg13_hv_nmos[vdss]
let mir_bias_pmirror = abs(@n.xmirror.xmbias_pmirror.nsg13_hv_pmos[vds]) - abs(@n.xmirror.xmbias_pmirror.nsg13_hv_pmos[vdss])

* comparator stacks, both channels
let pt_tail = @n.xpt.xmtail.nsg13_hv_nmos[vds] - @n.xpt.xmtail.nsg13_hv_nmos[vdss]
let pt_inp = @n.xpt.xminp.nsg13_hv_nmos[vds] - @n.xpt.xminp.nsg13_hv_nmos[vdss]
let pt_inn = @n.xpt.xminn.nsg13_hv_nmos[vds] - @n.xpt.xminn.nsg13_hv_nmos[vdss]
let pt_loadx = abs(@n.xpt.xmloadx.nsg13_hv_pmos[vds]) - abs(@n.xpt.xmloadx.nsg13_hv_pmos[vdss])
let pt_loady = abs(@n.xpt.xmloady.nsg13_hv_pmos[vds]) - abs(@n.xpt.xmloady.nsg13_hv_pmos[vdss])
let pt_outx = abs(@n.xpt.xmoutx.nsg13_hv_pmos[vds]) - abs(@n.xpt.xmoutx.nsg13_hv_pmos[vdss])
let pt_outy = abs(@n.xpt.xmouty.nsg13_hv_pmos[vds]) - abs(@n.xpt.xmouty.nsg13_hv_pmos[vdss])
let pt_bias = @n.xpt.xmbias.nsg13_hv_nmos[vds] - @n.xpt.xmbias.nsg13_hv_nmos[vdss]
let ct_tail = @n.xct.xmtail.nsg13_hv_nmos[vds] - @n.xct.xmtail.nsg13_hv_nmos[vdss]
let ct_inp = @n.xct.xminp.nsg13_hv_nmos[vds] - @n.xct.xminp.nsg13_hv_nmos[vdss]
let ct_inn = @n.xct.xminn.nsg13_hv_nmos[vds] - @n.xct.xminn.nsg13_hv_nmos[vdss]
let ct_loadx = abs(@n.xct.xmloadx.nsg13_hv_pmos[vds]) - abs(@n.xct.xmloadx.nsg13_hv_pmos[vdss])
let ct_loady = abs(@n.xct.xmloady.nsg13_hv_pmos[vds]) - abs(@n.xct.xmloady.nsg13_hv_pmos[vdss])
let ct_outx = abs(@n.xct.xmoutx.nsg13_hv_pmos[vds]) - abs(@n.xct.xmoutx.nsg13_hv_pmos[vdss])
let ct_outy = abs(@n.xct.xmouty.nsg13_hv_pmos[vds]) - abs(@n.xct.xmouty.nsg13_hv_pmos[vdss])
let ct_bias = @n.xct.xmbias.nsg13_hv_nmos[vds] - @n.xct.xmbias.nsg13_hv_nmos[vdss]

* smallest margin so far
let low_first = fe_mp1
let low_first = (low_first + fe_mp2 - abs(low_first - fe_mp2)) / 2
let low_first = (low_first + fe_mn3 - abs(low_first - fe_mn3)) / 2
let low_first = (low_first + fe_mpb - abs(low_first - fe_mpb)) / 2
let low_first = (low_first + fe_mpo1 - abs(low_first - fe_mpo1)) / 2
let low_first = (low_first + fe_mpo2 - abs(low_first - fe_mpo2)) / 2
let low_first = (low_first + fe_mc1a - abs(low_first - fe_mc1a)) / 2
let low_first = (low_first + fe_mc1b - abs(low_first - fe_mc1b)) / 2
let low_first = (low_first + fe_mc2a - abs(low_first - fe_mc2a)) / 2
let low_first = (low_first + fe_mc2b - abs(low_first - fe_mc2b)) / 2
let low_first = (low_first + fe_mpo1_cas - abs(low_first - fe_mpo1_cas)) / 2
let low_first = (low_first + fe_mpo2_cas - abs(low_first - fe_mpo2_cas)) / 2
let low_first = (low_first + fe_mc1_cas - abs(low_first - fe_mc1_cas)) / 2
let low_first = (low_first + fe_mc2_cas - abs(low_first - fe_mc2_cas)) / 2
let low_first = (low_first + fe_mcas_sink - abs(low_first - fe_mcas_sink)) / 2
let low_first = (low_first + mir_pt_in_cas - abs(low_first - mir_pt_in_cas)) / 2
let low_first = (low_first + mir_pt_in - abs(low_first - mir_pt_in)) / 2
let low_first = (low_first + mir_ct_in_cas - abs(low_first - mir_ct_in_cas)) / 2
let low_first = (low_first + mir_ct_in - abs(low_first - mir_ct_in)) / 2
let low_first = (low_first + mir_pt_sink - abs(low_first - mir_pt_sink)) / 2
let low_first = (low_first + mir_ct_sink - abs(low_first - mir_ct_sink)) / 2
let low_first = (low_first + mir_pt_to_cap - abs(low_first - mir_pt_to_cap)) / 2
let low_first = (low_first + mir_ct_to_cap - abs(low_first - mir_ct_to_cap)) / 2
let low_first = (low_first + mir_bias_copy - abs(low_first - mir_bias_copy)) / 2
let low_first = (low_first + mir_bias_pmirror - abs(low_first - mir_bias_pmirror)) / 2
let low_first = (low_first + pt_tail - abs(low_first - pt_tail)) / 2
let low_first = (low_first + pt_inp - abs(low_first - pt_inp)) / 2
let low_first = (low_first + pt_inn - abs(low_first - pt_inn)) / 2
let low_first = (low_first + pt_loadx - abs(low_first - pt_loadx)) / 2
let low_first = (low_first + pt_loady - abs(low_first - pt_loady)) / 2
let low_first = (low_first + pt_outx - abs(low_first - pt_outx)) / 2
let low_first = (low_first + pt_outy - abs(low_first - pt_outy)) / 2
let low_first = (low_first + pt_bias - abs(low_first - pt_bias)) / 2
let low_first = (low_first + ct_tail - abs(low_first - ct_tail)) / 2
let low_first = (low_first + ct_inp - abs(low_first - ct_inp)) / 2
let low_first = (low_first + ct_inn - abs(low_first - ct_inn)) / 2
let low_first = (low_first + ct_loadx - abs(low_first - ct_loadx)) / 2
let low_first = (low_first + ct_loady - abs(low_first - ct_loady)) / 2
let low_first = (low_first + ct_outx - abs(low_first - ct_outx)) / 2
let low_first = (low_first + ct_outy - abs(low_first - ct_outy)) / 2
let low_first = (low_first + ct_bias - abs(low_first - ct_bias)) / 2
print fe_mp1 fe_mp2 fe_mn3 fe_mpb fe_mpo1 fe_mpo2 fe_mc1a fe_mc1b fe_mc2a fe_mc2b
print fe_mpo1_cas fe_mpo2_cas fe_mc1_cas fe_mc2_cas fe_mcas_sink
print mir_pt_in_cas mir_pt_in mir_ct_in_cas mir_ct_in mir_pt_sink mir_ct_sink mir_pt_to_cap mir_ct_to_cap mir_bias_copy mir_bias_pmirror
print pt_tail pt_inp pt_inn pt_loadx pt_loady pt_outx pt_outy pt_bias
print ct_tail ct_inp ct_inn ct_loadx ct_loady ct_outx ct_outy ct_bias

* Sinks steered to the reference capacitor. The controls switch at 1 us of a
* transient that starts from the operating point above, and the devices are
* read at its end. A second operating point from scratch found no solution at
* ff_hot_low, 0 C; after 60 us the steered state matches an operating point
* within 0.02 mV where both converge.
tran 10n 60u
let mir_pt_to_ref = @n.xmirror.xmpt_to_ref.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_to_ref.nsg13_hv_nmos[vdss]
let mir_ct_to_ref = @n.xmirror.xmct_to_ref.nsg13_hv_nmos[vds] - @n.xmirror.xmct_to_ref.nsg13_hv_nmos[vdss]
let mir_pt_sink_ref = @n.xmirror.xmpt_sink.nsg13_hv_nmos[vds] - @n.xmirror.xmpt_sink.nsg13_hv_nmos[vdss]
let mir_ct_sink_ref = @n.xmirror.xmct_sink.nsg13_hv_nmos[vds] - @n.xmirror.xmct_sink.nsg13_hv_nmos[vdss]

* the smallest margin of both states
let low = op1.low_first
let low = (low + mir_pt_to_ref - abs(low - mir_pt_to_ref)) / 2
let low = (low + mir_ct_to_ref - abs(low - mir_ct_to_ref)) / 2
let low = (low + mir_pt_sink_ref - abs(low - mir_pt_sink_ref)) / 2
let low = (low + mir_ct_sink_ref - abs(low - mir_ct_sink_ref)) / 2
print mir_pt_to_ref mir_ct_to_ref mir_pt_sink_ref mir_ct_sink_ref
let margin_min_mv = low * 1e3
print margin_min_mv
.endc
.end
