* tsense: analog blocks with the conversion controller in d_cosim (Icarus)

.subckt tsense VDDA VDDD VSS clk rst_n start fine busy done err valid
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9
+ data_0 data_1 data_2 data_3 data_4 data_5 data_6 data_7 data_8 data_9
+ data_10 data_11 data_12 data_13 data_14 data_15

* logic inputs
Aclk [%vd(clk VSS)] [clk_dig] tsense_in
Arst_n [%vd(rst_n VSS)] [rst_n_dig] tsense_in
Astart [%vd(start VSS)] [start_dig] tsense_in
Afine [%vd(fine VSS)] [fine_dig] tsense_in

* controller
* d_cosim with Icarus maps the wrapper's ports onto the lists below in the
* order they are declared, and a vector port takes one node a bit with its
* most significant bit first, so count[9] is count_9_dig.
Actrl [clk_dig rst_n_dig start_dig fine_dig cmp_pt_dig cmp_ct_dig]
+ [rst_dig ref_dig meas_dig swap_dig busy_dig done_dig err_dig valid_dig
+ count_9_dig count_8_dig count_7_dig count_6_dig count_5_dig
+ count_4_dig count_3_dig count_2_dig count_1_dig count_0_dig
+ data_15_dig data_14_dig data_13_dig data_12_dig data_11_dig data_10_dig
+ data_9_dig data_8_dig data_7_dig data_6_dig data_5_dig data_4_dig
+ data_3_dig data_2_dig data_1_dig data_0_dig] tsense_ctrl_cosim

* controls to the analog blocks, each through a kit buffer on VDDD
Arst [rst_dig] [rst_drv] tsense_out
Aref [ref_dig] [ref_drv] tsense_out
Ameas [meas_dig] [meas_drv] tsense_out
Aswap [swap_dig] [swap_drv] tsense_out
Xbuf_rst rst_d rst_drv VDDD VSS sg13g2_buf_1
Xbuf_ref ref_d ref_drv VDDD VSS sg13g2_buf_1
Xbuf_meas meas_d meas_drv VDDD VSS sg13g2_buf_1
Xbuf_swap swap_d swap_drv VDDD VSS sg13g2_buf_1

* The power-down input is held low here; the controller has no pd pin yet.
Xanalog VDDA VDDD VSS rst_d ref_d ref_d meas_d swap_d VSS out_pt out_ct tsense_analog

* comparator outputs back to the controller
Xbuf_pt cmp_pt out_pt VDDD VSS sg13g2_buf_1
Xbuf_ct cmp_ct out_ct VDDD VSS sg13g2_buf_1
Acmp_pt [%vd(cmp_pt VSS)] [cmp_pt_dig] tsense_in
Acmp_ct [%vd(cmp_ct VSS)] [cmp_ct_dig] tsense_in

* status and reading outputs
Abusy [busy_dig] [busy] tsense_out
Adone [done_dig] [done] tsense_out
Aerr [err_dig] [err] tsense_out
Avalid [valid_dig] [valid] tsense_out
Acount [count_0_dig count_1_dig count_2_dig count_3_dig count_4_dig
+ count_5_dig count_6_dig count_7_dig count_8_dig count_9_dig]
+ [count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9]
+ tsense_out
Adata [data_0_dig data_1_dig data_2_dig data_3_dig data_4_dig data_5_dig
+ data_6_dig data_7_dig data_8_dig data_9_dig data_10_dig data_11_dig
+ data_12_dig data_13_dig data_14_dig data_15_dig]
+ [data_0 data_1 data_2 data_3 data_4 data_5 data_6 data_7 data_8 data_9
+ data_10 data_11 data_12 data_13 data_14 data_15] tsense_out

* Threshold at half the logic supply with no band between, so an input
* never reaches the controller as unknown.
.model tsense_in adc_bridge in_low={vdig/2} in_high={vdig/2}
+ rise_delay=50p fall_delay=50p

* Outputs are ground-referenced, so VSS must be the deck's ground.
.model tsense_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2}
+ t_rise=100p t_fall=100p input_load=1f

* flop clock-to-output delay on every controller output
.model tsense_ctrl_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/tsense_cosim.vvp"] delay=200p

.ends tsense
