* one kit device of each mismatch group, and lines that are no kit device
.subckt tsense_fe VDDA VSS ipt ict icmp1 icmp2
XQ2_7 pg base emit VSS npn13G2 nx=1
XRPT emit VSS VSS rppd w=0.5u l=1.05m m=1 b=0
XMPO1_cas ipt vcasp ipt_top VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1
* Miller capacitor, its parameters on + lines
XCm base zero cap_cmim
+ w=50u
+ l=50u m=1
.ends tsense_fe

.subckt tsense_mirror VDDA VSS ipt ict snk_pt snk_ct snk_ref ref meas
XMpt_sink pt_foot ipt VSS VSS sg13_hv_nmos w=2u l=97.5u ng=1 m=1
.ends tsense_mirror

* tsense_core, extracted
.subckt tsense_core VDDA VDDD VSS vpt vct vref rstb swap swapb ibias1 ibias2 out_pt out_ct
X14 xpt_tail xpt_inn xpt_y VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u
X20 xct_x xct_inp xct_tail VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u
X84 VDDA xct_y xct_x VDDA sg13_hv_pmos ad=0.1292p pd=1.44u as=0.1292p ps=1.44u w=0.38u l=0.5u
X1 vpt VDDA cap_cmim l=25.8u w=25.8u
X40 VSS ibias1 xpt_tail VSS sg13_hv_nmos ad=5.44p pd=32.68u as=5.44p ps=32.68u w=16u l=2u
Cw0 VDDA VDDD 1.41876e-15
.ends tsense_core

.subckt tsense_lvlup VDDA VDDD VSS in out outb
XMpa a b VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
.ends sg13g2_buf_1

.subckt chain VDDA VDDD VSS
Xlv VDDA VDDD VSS in out outb tsense_lvlup
.ends chain
