tsense front end and mirror: x = I_ct/I_pt at the sinks, 0, 37 and 70 C

* With --samples, signoff prints the spread of each figure over the samples,
* which is the front end and mirror's own share of the reading spread.
Vdda vdda 0 {vdd}

Xfe vdda 0 0 vdda ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref ref ref meas tsense_mirror

* measure state, the ramp nodes held halfway down a ramp
Vref ref 0 0
Vmeas meas 0 {vdd}
Vsnk_pt snk_pt 0 {vdd - 0.2}
Vsnk_ct snk_ct 0 {vdd - 0.2}
Vsnk_ref snk_ref 0 {vdd - 0.2}

* comparator bias inputs, diode-connected NMOS as in the comparators
Xbias1 icmp1 icmp1 0 0 sg13_hv_nmos w=16u l=2u ng=1 m=1
Xbias2 icmp2 icmp2 0 0 sg13_hv_nmos w=16u l=2u ng=1 m=1

.option itl1=1000 itl2=1000

.control
set num_threads=1
foreach celsius 0 37 70
  option temp=$celsius
  op
  let x = i(Vsnk_ct) / i(Vsnk_pt)
  let i_pt_na = -i(Vsnk_pt) * 1e9
  let d_cycles = 64 * (1 / x - x)
  echo "x_{$celsius} = $&x"
  echo "i_pt_{$celsius}_na = $&i_pt_na"
  echo "d_ideal_{$celsius} = $&d_cycles"
end
.endc
.end
