tsense whole circuit: one self-test reading at the corner's temperature

.param fclk=4e6
.param run_cycles=5300
.include $ROOT/benches/whole.inc
* test follows the logic rail up and is high when start is sampled. The run
* is long enough for every conversion to time out, so a failing part still
* reaches done.
Vtest test_src 0 pwl(0 0 10u {vdig})
Rtest test_src test 1k
Vpd pd 0 0
.save v(done) v(done_late) v(clk) v(xdut.rst_d) v(xdut.ref_pt_d) v(xdut.ref_ct_d)
+ v(xdut.meas_d) v(xdut.swap_d) v(xdut.cmp_pt) v(xdut.cmp_ct)
.save v(valid) v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5)
+ v(count_6) v(count_7) v(count_8) v(count_9) v(data_0) v(data_1) v(data_2) v(data_3)
+ v(data_4) v(data_5) v(data_6) v(data_7) v(data_8) v(data_9) v(data_10) v(data_11)
+ v(data_12) v(data_13) v(data_14) v(data_15)

.control
set num_threads=1
echo fclk_run = 4e6
stop when v(done_late) > 0.5
run

let rst = v(xdut.rst_d)
let ref_pt = v(xdut.ref_pt_d)
let ref_ct = v(xdut.ref_ct_d)
let meas = v(xdut.meas_d)
let swap = v(xdut.swap_d)
let out_pt = v(xdut.cmp_pt)
let out_ct = v(xdut.cmp_ct)
let done = v(done)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata reading.txt clk rst ref_pt ref_ct meas swap out_pt out_ct done

* count 100 ns after each of the eight conversions; valid, data and count
* (the CTAT known-answer sum) 100 ns after done
echo pin sample time volts > pins.txt
let conversion = 1
while conversion <= 8
  let conversion_end = -1
  meas tran conversion_end when v(xdut.meas_d)=0.5 fall=$&conversion > /dev/null
  let pin_time = conversion_end + 100n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let pin_level = -1
    meas tran pin_level find v(count_$bit) at=$&pin_time > /dev/null
    echo count_$bit $&conversion $&pin_time $&pin_level >> pins.txt
  end
  let conversion = conversion + 1
end
let done_time = -1
meas tran done_time when v(done)=0.5 rise=1 > /dev/null
let pin_time = done_time + 100n
foreach pin valid data_0 data_1 data_2 data_3 data_4 data_5 data_6 data_7 data_8 data_9 data_10 data_11 data_12 data_13 data_14 data_15 count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9
  let pin_level = -1
  meas tran pin_level find v($pin) at=$&pin_time > /dev/null
  echo $pin done $&pin_time $&pin_level >> pins.txt
end
.endc
.end
