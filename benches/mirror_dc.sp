tsense_mirror DC: copy ratio, steering and headroom

* the PMOS sources have their own feed at the rail voltage, so that
* I(Vdda) is the cell's own current
.param sel_ref=1 sel_meas=0 snk_low=0
.param vsnk={snk_low > 0.5 ? 0.74 : vdd - 0.35}
Vdda vdda 0 {vdd}
Vbank bank 0 {vdd}

* input currents from long PMOS mirrors, as the front end's outputs
Iref_pt pt_gate 0 50n
Xpt_diode pt_gate pt_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Xpt_out pt_out pt_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Vin_pt pt_out ipt 0
Iref_ct ct_gate 0 62n
Xct_diode ct_gate ct_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Xct_out ct_out ct_gate bank bank sg13_hv_pmos w=1u l=10u ng=1 m=1
Vin_ct ct_out ict 0

* steering inputs at VDDA levels through the shifters' output resistance
Vref ref_src 0 {vdd * sel_ref}
Rref ref_src ref 10k
Vmeas meas_src 0 {vdd * sel_meas}
Rmeas meas_src meas 10k

* ramp nodes held at one voltage
Vsnk_pt snk_pt 0 {vsnk}
Vsnk_ct snk_ct 0 {vsnk}
Vsnk_ref snk_ref 0 {vsnk}

Xdut vdda 0 ipt ict snk_pt snk_ct snk_ref ref ref meas tsense_mirror

.control
foreach low 0 1
  foreach phase 1 2 3
    if $phase = 1
      set state = ref
      alterparam sel_ref=1
      alterparam sel_meas=0
    end
    if $phase = 2
      set state = meas
      alterparam sel_ref=0
      alterparam sel_meas=1
    end
    if $phase = 3
      set state = idle
      alterparam sel_ref=0
      alterparam sel_meas=0
    end
    alterparam snk_low=$low
    reset
    op

    * input currents and bottom currents
    let in_pt = i(Vin_pt)
    let in_ct = i(Vin_ct)
    let sink_pt = @n.xdut.xmpt_sink.nsg13_hv_nmos[ids]
    let sink_ct = @n.xdut.xmct_sink.nsg13_hv_nmos[ids]

    * during meas the ramp nodes themselves carry the sink currents
    if $phase = 2
      let sink_pt = -i(Vsnk_pt)
      let sink_ct = -i(Vsnk_ct)
    end
    let err_pt = (sink_pt / in_pt - 1) * 100
    let err_ct = (sink_ct / in_ct - 1) * 100
    let x_error = ((sink_ct / sink_pt) / (in_ct / in_pt) - 1) * 100
    echo "err_pt_{$state}_pct = $&err_pt"
    echo "err_ct_{$state}_pct = $&err_ct"
    echo "x_error_{$state}_pct = $&x_error"
    if $phase = 1
      let iref = -i(Vsnk_ref) * 1e9
      let err_sum = (-i(Vsnk_ref) / (in_pt + in_ct) - 1) * 100
      echo "iref_na = $&iref"
      echo "err_sum_ref_pct = $&err_sum"
      let idd = -i(Vdda) * 1e6
      echo "idd_ua = $&idd"
    end
    if $phase = 2
      let idd = -i(Vdda) * 1e6
      echo "idd_ua = $&idd"
    end
    echo "vipt_v = $&v(ipt)"
    echo "vict_v = $&v(ict)"

    * saturation margin of the bottoms, the input cascodes and the cascodes that are on
    let margin = 1
    foreach dev xmpt_in xmct_in xmpt_in_cas xmct_in_cas xmpt_sink xmct_sink
      let m = @n.xdut.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.{$dev}.nsg13_hv_nmos[vdss]
      if m < margin
        let margin = m
      end
    end
    if $phase = 1
      let m_pt = @n.xdut.xmpt_to_ref.nsg13_hv_nmos[vds] - @n.xdut.xmpt_to_ref.nsg13_hv_nmos[vdss]
      let m_ct = @n.xdut.xmct_to_ref.nsg13_hv_nmos[vds] - @n.xdut.xmct_to_ref.nsg13_hv_nmos[vdss]
    end
    if $phase = 2
      let m_pt = @n.xdut.xmpt_to_cap.nsg13_hv_nmos[vds] - @n.xdut.xmpt_to_cap.nsg13_hv_nmos[vdss]
      let m_ct = @n.xdut.xmct_to_cap.nsg13_hv_nmos[vds] - @n.xdut.xmct_to_cap.nsg13_hv_nmos[vdss]
    end
    if $phase = 3
      let m_pt = @n.xdut.xmpt_to_idle.nsg13_hv_nmos[vds] - @n.xdut.xmpt_to_idle.nsg13_hv_nmos[vdss]
      let m_ct = @n.xdut.xmct_to_idle.nsg13_hv_nmos[vds] - @n.xdut.xmct_to_idle.nsg13_hv_nmos[vdss]
    end
    if m_pt < margin
      let margin = m_pt
    end
    if m_ct < margin
      let margin = m_ct
    end
    let margin_mv = margin * 1000
    echo "margin_min_mv = $&margin_mv"

    * overdrive of the four bottoms, which must stay in strong inversion
    let overdrive = 1
    foreach dev xmpt_in xmct_in xmpt_sink xmct_sink
      let m = @n.xdut.{$dev}.nsg13_hv_nmos[vgt]
      if m < overdrive
        let overdrive = m
      end
    end
    let overdrive_mv = overdrive * 1000
    echo "overdrive_min_mv = $&overdrive_mv"
  end
end
.endc
.end
