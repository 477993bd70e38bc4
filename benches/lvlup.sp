tsense_lvlup level shifter: delays and static current

* rails through a small source resistance; the input buffer has its own
* VDDD feed so that the shifter's current is read alone
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd_src 0 {vdig}
Rddd vddd_src vddd 10
Vbuf vbuf_src 0 {vdig}
Rbuf vbuf_src vbuf 10

* input from a kit buffer on VDDD, high from 2 us to 6 us
Vstim stim_src 0 pulse(0 {vdig} 2u 2n 2n 4u 20u)
Rstim stim_src stim 1k
Xdrive in stim vbuf 0 sg13g2_buf_1

Xdut vdda vddd 0 in out outb tsense_lvlup

* gates of a few analog switches on each output
Cout out 0 50f
Coutb outb 0 50f

.control
save v(in) v(out) v(outb) v(vdda_src) v(vbuf_src) i(Vdda) i(Vddd)
tran 0.5n 7u

* delays from the shifter's input to the later of its two outputs
let half_in = v(vbuf_src)[0] / 2
let half_out = v(vdda_src)[0] / 2
meas tran rise_out trig v(in) val=half_in rise=1 targ v(out) val=half_out rise=1
meas tran rise_outb trig v(in) val=half_in rise=1 targ v(outb) val=half_out fall=1
meas tran fall_out trig v(in) val=half_in fall=1 targ v(out) val=half_out fall=1
meas tran fall_outb trig v(in) val=half_in fall=1 targ v(outb) val=half_out rise=1
let delay_rise = rise_out * 1e9
if rise_outb > rise_out
  let delay_rise = rise_outb * 1e9
end
let delay_fall = fall_out * 1e9
if fall_outb > fall_out
  let delay_fall = fall_outb * 1e9
end

* static current from both rails, settled, with the input low and then high
meas tran ia_low avg i(Vdda) from=1u to=1.9u
meas tran id_low avg i(Vddd) from=1u to=1.9u
meas tran ia_high avg i(Vdda) from=5u to=5.9u
meas tran id_high avg i(Vddd) from=5u to=5.9u
let idd_low = -(ia_low + id_low) * 1e9
let idd_high = -(ia_high + id_high) * 1e9

* levels reached, as a fraction of the rail
meas tran out_low find v(out) at=1.9u
meas tran out_high find v(out) at=5.9u
meas tran outb_low find v(outb) at=5.9u
meas tran outb_high find v(outb) at=1.9u
let swing = out_high - out_low
if outb_high - outb_low < swing
  let swing = outb_high - outb_low
end
let swing_fraction = swing / v(vdda_src)[0]

echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "idd_static_na = $&idd_low"
echo "idd_static_na = $&idd_high"
echo "swing_fraction = $&swing_fraction"
.endc
.end
