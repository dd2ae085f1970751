* rf16x16: 16 words x 16 bits, one write port and one read port
* The core brings each block group out on its own supply, so the power bench can split the total

.subckt rf16x16_core clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 wk
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vcell vwd vrs vlat vdec vreg vctrl vss

* timing
xctrl clk we_q re_q rdone rclk rclk_b wl_en_w wl_en_r pre_b lat_en rwlr vctrl vss rf_ctrl
xwire_rclk rclk vss rf_wire_rclk
xwire_rclk_b rclk_b vss rf_wire_rclk
xwire_rwlr rwlr vss rf_wire_regq

* write port latches
xreg_we we rclk rclk_b we_q vreg vss rf_dlat
xreg_wa0 wa0 rclk rclk_b wa_q0 vreg vss rf_dlat
xreg_wa1 wa1 rclk rclk_b wa_q1 vreg vss rf_dlat
xreg_wa2 wa2 rclk rclk_b wa_q2 vreg vss rf_dlat
xreg_wa3 wa3 rclk rclk_b wa_q3 vreg vss rf_dlat
xreg_wd0 wd0 rclk rclk_b wd_q0 vreg vss rf_dlat
xreg_wd1 wd1 rclk rclk_b wd_q1 vreg vss rf_dlat
xreg_wd2 wd2 rclk rclk_b wd_q2 vreg vss rf_dlat
xreg_wd3 wd3 rclk rclk_b wd_q3 vreg vss rf_dlat
xreg_wd4 wd4 rclk rclk_b wd_q4 vreg vss rf_dlat
xreg_wd5 wd5 rclk rclk_b wd_q5 vreg vss rf_dlat
xreg_wd6 wd6 rclk rclk_b wd_q6 vreg vss rf_dlat
xreg_wd7 wd7 rclk rclk_b wd_q7 vreg vss rf_dlat
xreg_wd8 wd8 rclk rclk_b wd_q8 vreg vss rf_dlat
xreg_wd9 wd9 rclk rclk_b wd_q9 vreg vss rf_dlat
xreg_wd10 wd10 rclk rclk_b wd_q10 vreg vss rf_dlat
xreg_wd11 wd11 rclk rclk_b wd_q11 vreg vss rf_dlat
xreg_wd12 wd12 rclk rclk_b wd_q12 vreg vss rf_dlat
xreg_wd13 wd13 rclk rclk_b wd_q13 vreg vss rf_dlat
xreg_wd14 wd14 rclk rclk_b wd_q14 vreg vss rf_dlat
xreg_wd15 wd15 rclk rclk_b wd_q15 vreg vss rf_dlat

* read port latches
xreg_re re rclk rclk_b re_q vreg vss rf_dlat
xreg_ra0 ra0 rclk rclk_b ra_q0 vreg vss rf_dlat
xreg_ra1 ra1 rclk rclk_b ra_q1 vreg vss rf_dlat
xreg_ra2 ra2 rclk rclk_b ra_q2 vreg vss rf_dlat
xreg_ra3 ra3 rclk rclk_b ra_q3 vreg vss rf_dlat

* register outputs
xwire_we_q we_q vss rf_wire_regq
xwire_wa_q0 wa_q0 vss rf_wire_regq
xwire_wa_q1 wa_q1 vss rf_wire_regq
xwire_wa_q2 wa_q2 vss rf_wire_regq
xwire_wa_q3 wa_q3 vss rf_wire_regq
xwire_wd_q0 wd_q0 vss rf_wire_regq
xwire_wd_q1 wd_q1 vss rf_wire_regq
xwire_wd_q2 wd_q2 vss rf_wire_regq
xwire_wd_q3 wd_q3 vss rf_wire_regq
xwire_wd_q4 wd_q4 vss rf_wire_regq
xwire_wd_q5 wd_q5 vss rf_wire_regq
xwire_wd_q6 wd_q6 vss rf_wire_regq
xwire_wd_q7 wd_q7 vss rf_wire_regq
xwire_wd_q8 wd_q8 vss rf_wire_regq
xwire_wd_q9 wd_q9 vss rf_wire_regq
xwire_wd_q10 wd_q10 vss rf_wire_regq
xwire_wd_q11 wd_q11 vss rf_wire_regq
xwire_wd_q12 wd_q12 vss rf_wire_regq
xwire_wd_q13 wd_q13 vss rf_wire_regq
xwire_wd_q14 wd_q14 vss rf_wire_regq
xwire_wd_q15 wd_q15 vss rf_wire_regq
xwire_re_q re_q vss rf_wire_regq
xwire_ra_q0 ra_q0 vss rf_wire_regq
xwire_ra_q1 ra_q1 vss rf_wire_regq
xwire_ra_q2 ra_q2 vss rf_wire_regq
xwire_ra_q3 ra_q3 vss rf_wire_regq

* write word-line rail: vdd, or 0.1 vdd lower in the weak-write pass
xvwl wk vwl vdec vss rf_vwl

* decoders
xwdec wa_q0 wa_q1 wa_q2 wa_q3 wl_en_w
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vwl vdec vss rf_dec4x16
xrdec ra_q0 ra_q1 ra_q2 ra_q3 wl_en_r
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdec vdec vss rf_dec4x16

* array
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15
+ pre_b lat_en
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rwlr rdone vcell vwd vrs vlat vss rf_array
.ends

.subckt rf16x16 clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 wk
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vdd vss
xcore clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 wk
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vdd vdd vdd vdd vdd vdd vdd vss rf16x16_core
.ends
