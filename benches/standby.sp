tsense analog blocks: rail current in power-down

.include $ROOT/spice/tsense_analog.spice

Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 10
Vddd vddd 0 {vdig}

* The controller in power-down holds rst high and ref, meas and swap low.
* pd rises at 5 us, after the front end has come up from its operating point.
Vpd pd_src 0 pwl(0 0 5u 0 5.1u {vdig})
Vrst rst_src 0 {vdig}
Xbuf_rst rst_d rst_src vddd 0 sg13g2_buf_1
Xbuf_pd pd_d pd_src vddd 0 sg13g2_buf_1

Xdut vdda vddd 0 rst_d 0 0 0 0 pd_d out_pt out_ct tsense_analog
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

.option itl1=1000 itl2=1000

.control
set num_threads=1
save i(Vdda) i(Vddd) v(pd_d) v(xdut.xfe.start) v(xdut.ipt) v(xdut.xfe.pg)
save v(vdda) v(xdut.xcore.xpt_tail) v(xdut.xcore.xpt_amp) v(xdut.xcore.xpt_x) v(xdut.xcore.xpt_y) v(xdut.xcore.xpt_mirror) v(xdut.xcore.xct_tail) v(xdut.xcore.xct_amp) v(xdut.xcore.xct_x) v(xdut.xcore.xct_y) v(xdut.xcore.xct_mirror)
tran 100n 65u

* mean VDDA current over the last 5 us, after pd has been high for 55 us
meas tran charge integ i(Vdda) from=60u to=65u
let standby_na = -charge / 5u * 1e9
meas tran charge_d integ i(Vddd) from=60u to=65u
let standby_vddd_na = -charge_d / 5u * 1e9
print standby_na standby_vddd_na

* tail and amp, which pdb pulls to VDDA, lowest over the same 5 us (net names
* from the extracted core)
meas tran tail_pt min v(xdut.xcore.xpt_tail) from=60u to=65u
meas tran amp_pt min v(xdut.xcore.xpt_amp) from=60u to=65u
meas tran tail_ct min v(xdut.xcore.xct_tail) from=60u to=65u
meas tran amp_ct min v(xdut.xcore.xct_amp) from=60u to=65u
let held_min_v = tail_pt
if amp_pt < held_min_v
  let held_min_v = amp_pt
end
if tail_ct < held_min_v
  let held_min_v = tail_ct
end
if amp_ct < held_min_v
  let held_min_v = amp_ct
end
meas tran rail avg v(vdda) from=60u to=65u
let held_drop_mv = (rail - held_min_v) * 1e3

* x, y and mirror are not held and sit on their diode-connected devices
meas tran x_pt min v(xdut.xcore.xpt_x) from=60u to=65u
meas tran y_pt min v(xdut.xcore.xpt_y) from=60u to=65u
meas tran x_ct min v(xdut.xcore.xct_x) from=60u to=65u
meas tran y_ct min v(xdut.xcore.xct_y) from=60u to=65u
let load_min_v = x_pt
if y_pt < load_min_v
  let load_min_v = y_pt
end
if x_ct < load_min_v
  let load_min_v = x_ct
end
if y_ct < load_min_v
  let load_min_v = y_ct
end
let load_drop_mv = (rail - load_min_v) * 1e3
meas tran mirror_pt max v(xdut.xcore.xpt_mirror) from=60u to=65u
meas tran mirror_ct max v(xdut.xcore.xct_mirror) from=60u to=65u
let mirror_max_v = mirror_pt
if mirror_ct > mirror_max_v
  let mirror_max_v = mirror_ct
end
print held_min_v held_drop_mv load_drop_mv mirror_max_v
.endc
.end
