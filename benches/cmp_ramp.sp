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

* held V_REF below VDDA, swept by the rows
.param vref_drop=0.4

* n-well to substrate of the swap switches' well on each ramp and of the two
* dummy wells on vref, which neither the models nor the extraction carry
.param well_cap=40f

* node capacitances from the corner's cap_cmim, plus wire, switch junctions,
* comparator inputs and wells
.param unit_cap={cap_carea*25.8*25.8 + 40e-18*2*(25.8+25.8)}
.param ramp_cap={4*unit_cap + 80f + well_cap}
.param ref_cap={8*unit_cap + 160f + 2*well_cap}

* front-end bias currents, each with the output capacitance of a PMOS source
Ibias1 vbias_src ibias1 100n
Cbias1 vbias_src ibias1 0.2p
Ibias2 vbias_src ibias2 100n
Cbias2 vbias_src ibias2 0.2p

* controls at VDDA levels through 1 kohm with 2 ns edges
* The reset is asserted from the start and released at 4.5 us, so the
* operating point has every node at VDDA and the comparators balanced.
Vrstb rstb_src 0 pwl(0 0 4.5u 0 4.502u {vdd})
Rrstb rstb_src rstb 1k
Vswap swap_src 0 {vdd*swapped}
Rswap swap_src swap 1k
Vswapb swapb_src 0 {vdd*(1-swapped)}
Rswapb swapb_src swapb 1k

* reference phase, 128 cycles of 4 MHz on C_ref
Iref vref 0 pwl(0 0 4.6u 0 4.602u {vref_drop*ref_cap/32u} 36.6u {vref_drop*ref_cap/32u} 36.602u 0)

* ramps from 40 us on
Ipt vpt 0 pwl(0 0 40u 0 40.002u {slope_pt*ramp_cap})
Ict vct 0 pwl(0 0 40u 0 40.002u {slope_ct*ramp_cap})

* well estimates
Cwell_pt vpt 0 {well_cap}
Cwell_ct vct 0 {well_cap}
Cwell_ref vref 0 {2*well_cap}

Xdut vdda vddd 0 vpt vct vref rstb swap swapb vdda ibias1 ibias2 out_pt out_ct tsense_core

* each output drives a kit buffer on VDDD
Xload_pt buf_pt out_pt vbuf 0 sg13g2_buf_1
Xload_ct buf_ct out_ct vbuf 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(vddd_src) v(vref) v(vpt) v(vct) v(out_pt) v(out_ct) i(Vdda) i(Vddd)

* Four runs: slopes 11.1 and 13.9 mV/us, then 12.5 on both, each in both
* swap states. Every plot is destroyed after its run, so a measure that
* fails leaves no value behind and voids the run.
foreach run 0 1 2 3
  if $run < 2
    alterparam slope_pt=11.1e3
    alterparam slope_ct=13.9e3
  else
    alterparam slope_pt=12.5e3
    alterparam slope_ct=12.5e3
  end
  if $run = 0 or $run = 2
    alterparam swapped=0
    set state = swap0
    set edge = rise
  else
    alterparam swapped=1
    set state = swap1
    set edge = fall
  end
  reset
  tran 10n 125u 0 20n

  * references and currents before the ramps
  let half = v(vddd_src)[0] / 2
  meas tran rail find v(vdda) at=39u
  meas tran held find v(vref) at=39u
  meas tran start find v(vref) at=40u
  meas tran idd avg i(Vdda) from=38u to=40u
  meas tran iddd avg i(Vddd) from=38u to=40u
  meas tran pt_start find v(vpt) at=45u
  meas tran pt_end find v(vpt) at=55u
  meas tran ct_start find v(vct) at=45u
  meas tran ct_end find v(vct) at=55u

  * crossings and edges
  meas tran cross_pt when v(vpt)=v(vref) td=40u
  meas tran cross_ct when v(vct)=v(vref) td=40u
  meas tran edge_pt when v(out_pt)=half td=40u $edge=1
  meas tran edge_ct when v(out_ct)=half td=40u $edge=1
  let later = cross_pt
  if cross_ct > cross_pt
    let later = cross_ct
  end
  meas tran at_later find v(vref) at=$&later

  let vref_drop_v = rail - held
  let vref_droop_mv = (start - at_later) * 1e3
  let idd_cmp = -idd / 2 * 1e6
  let iddd_static = -iddd * 1e9
  let slope_pt_mv_us = (pt_start - pt_end) / 10e-3
  let slope_ct_mv_us = (ct_start - ct_end) / 10e-3
  let delay_pt = (edge_pt - cross_pt) * 1e9
  let delay_ct = (edge_ct - cross_ct) * 1e9
  let delay_diff = delay_ct - delay_pt
  echo "vref_drop_v = $&vref_drop_v"
  echo "vref_droop_mv = $&vref_droop_mv"
  echo "idd_cmp_{$state}_ua = $&idd_cmp"
  echo "idd_cmp_ua = $&idd_cmp"
  echo "iddd_static_{$state}_na = $&iddd_static"
  echo "slope_pt_mv_us = $&slope_pt_mv_us"
  echo "slope_ct_mv_us = $&slope_ct_mv_us"
  if $run < 2
    echo "delay_11_{$state}_ns = $&delay_pt"
    echo "delay_139_{$state}_ns = $&delay_ct"
    echo "delay_diff_{$state}_ns = $&delay_diff"
    echo "delay_11_ns = $&delay_pt"
    echo "delay_139_ns = $&delay_ct"
    echo "delay_diff_ns = $&delay_diff"
  else
    echo "delay_125_{$state}_ns = $&delay_pt"
    echo "delay_125_ct_{$state}_ns = $&delay_ct"
    echo "delay_125_ns = $&delay_pt"
    echo "delay_125_ns = $&delay_ct"
  end
  destroy all
end
.endc
.end
