* Read path of one column for the access and rbl benches
* The schematic decoders and controller drive the column under test, and the 15 other
* columns appear as word-line gate loads

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* input buffers
xdrive_clk s_clk 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xdrive_re s_re 0 0 vb vb re sky130_fd_sc_hd__buf_2
xdrive_ra0 s_ra0 0 0 vb vb ra0 sky130_fd_sc_hd__buf_2
xdrive_ra1 s_ra1 0 0 vb vb ra1 sky130_fd_sc_hd__buf_2
xdrive_ra2 s_ra2 0 0 vb vb ra2 sky130_fd_sc_hd__buf_2
xdrive_ra3 s_ra3 0 0 vb vb ra3 sky130_fd_sc_hd__buf_2
xdrive_idle 0 0 0 vb vb idle sky130_fd_sc_hd__buf_2

* timing and registers; the write port stays idle
xctrl clk we_q re_q rdone rclk rclk_b wl_en_w wl_en_r pre_b lat_en rwlr vdd 0 rf_ctrl
xwire_rclk rclk 0 rf_wire_rclk
xwire_rclk_b rclk_b 0 rf_wire_rclk
xwire_rwlr rwlr 0 rf_wire_regq
xreg_re re rclk rclk_b re_q vdd 0 rf_dlat
xreg_ra0 ra0 rclk rclk_b ra_q0 vdd 0 rf_dlat
xreg_ra1 ra1 rclk rclk_b ra_q1 vdd 0 rf_dlat
xreg_ra2 ra2 rclk rclk_b ra_q2 vdd 0 rf_dlat
xreg_ra3 ra3 rclk rclk_b ra_q3 vdd 0 rf_dlat
xreg_we idle rclk rclk_b we_q vdd 0 rf_dlat
xreg_wa0 idle rclk rclk_b wa_q0 vdd 0 rf_dlat
xreg_wa1 idle rclk rclk_b wa_q1 vdd 0 rf_dlat
xreg_wa2 idle rclk rclk_b wa_q2 vdd 0 rf_dlat
xreg_wa3 idle rclk rclk_b wa_q3 vdd 0 rf_dlat
xreg_wd0 idle rclk rclk_b wd_q0 vdd 0 rf_dlat
xreg_wd1 idle rclk rclk_b wd_q1 vdd 0 rf_dlat
xreg_wd2 idle rclk rclk_b wd_q2 vdd 0 rf_dlat
xreg_wd3 idle rclk rclk_b wd_q3 vdd 0 rf_dlat
xreg_wd4 idle rclk rclk_b wd_q4 vdd 0 rf_dlat
xreg_wd5 idle rclk rclk_b wd_q5 vdd 0 rf_dlat
xreg_wd6 idle rclk rclk_b wd_q6 vdd 0 rf_dlat
xreg_wd7 idle rclk rclk_b wd_q7 vdd 0 rf_dlat
xreg_wd8 idle rclk rclk_b wd_q8 vdd 0 rf_dlat
xreg_wd9 idle rclk rclk_b wd_q9 vdd 0 rf_dlat
xreg_wd10 idle rclk rclk_b wd_q10 vdd 0 rf_dlat
xreg_wd11 idle rclk rclk_b wd_q11 vdd 0 rf_dlat
xreg_wd12 idle rclk rclk_b wd_q12 vdd 0 rf_dlat
xreg_wd13 idle rclk rclk_b wd_q13 vdd 0 rf_dlat
xreg_wd14 idle rclk rclk_b wd_q14 vdd 0 rf_dlat
xreg_wd15 idle rclk rclk_b wd_q15 vdd 0 rf_dlat

* register outputs that reach the read path and the column
xwire_re_q re_q 0 rf_wire_regq
xwire_ra_q0 ra_q0 0 rf_wire_regq
xwire_ra_q1 ra_q1 0 rf_wire_regq
xwire_ra_q2 ra_q2 0 rf_wire_regq
xwire_ra_q3 ra_q3 0 rf_wire_regq
xwire_wd_q0 wd_q0 0 rf_wire_regq

* write word-line rail in normal use
xvwl 0 vwl vdd 0 rf_vwl

* decoders
xwdec wa_q0 wa_q1 wa_q2 wa_q3 wl_en_w
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vwl vdd 0 rf_dec4x16
xrdec ra_q0 ra_q1 ra_q2 ra_q3 wl_en_r
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd 0 rf_dec4x16

* replica bitline
xreplica rwlr pre_b rblr rdone vdd 0 rf_replica

* column under test
xcol wd_q0 pre_b lat_en rd
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd vdd vdd 0 rf_column

* the 15 other columns: per row 30 write-access gates (0.7 um each) and 15 read-stack gates,
* one device each, plus the row wires and the other 15 latches on lat_en
.subckt other_columns wwl rwl vss
xwrite vss wwl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=21 ad='21*0.29' as='21*0.29' pd='2*(21+0.29)' ps='2*(21+0.29)'
xread vss rwl vss vss sky130_fd_pr__nfet_01v8 l={read_stack_l} w='15*read_stack_w' ad='15*read_stack_w*0.29'
+ as='15*read_stack_w*0.29' pd='2*(15*read_stack_w+0.29)' ps='2*(15*read_stack_w+0.29)'
xwire_wwl wwl vss rf_wire_row
xwire_rwl rwl vss rf_wire_row
.ends
xload0 wwl0 rwl0 0 other_columns
xload1 wwl1 rwl1 0 other_columns
xload2 wwl2 rwl2 0 other_columns
xload3 wwl3 rwl3 0 other_columns
xload4 wwl4 rwl4 0 other_columns
xload5 wwl5 rwl5 0 other_columns
xload6 wwl6 rwl6 0 other_columns
xload7 wwl7 rwl7 0 other_columns
xload8 wwl8 rwl8 0 other_columns
xload9 wwl9 rwl9 0 other_columns
xload10 wwl10 rwl10 0 other_columns
xload11 wwl11 rwl11 0 other_columns
xload12 wwl12 rwl12 0 other_columns
xload13 wwl13 rwl13 0 other_columns
xload14 wwl14 rwl14 0 other_columns
xload15 wwl15 rwl15 0 other_columns
* the 15 other precharge pairs as one gate load
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 l={precharge_l} w='30*precharge_w' ad='30*precharge_w*0.29'
+ as='30*precharge_w*0.29' pd='2*(30*precharge_w+0.29)' ps='2*(30*precharge_w+0.29)'
xwire_pre_b pre_b 0 rf_wire_row
xwire_lat_en lat_en 0 rf_wire_row
.subckt other_latches lat_en vdd vss
xlatch1 vss lat_en q1 vdd vss rf_olatch
xlatch2 vss lat_en q2 vdd vss rf_olatch
xlatch3 vss lat_en q3 vdd vss rf_olatch
xlatch4 vss lat_en q4 vdd vss rf_olatch
xlatch5 vss lat_en q5 vdd vss rf_olatch
xlatch6 vss lat_en q6 vdd vss rf_olatch
xlatch7 vss lat_en q7 vdd vss rf_olatch
xlatch8 vss lat_en q8 vdd vss rf_olatch
xlatch9 vss lat_en q9 vdd vss rf_olatch
xlatch10 vss lat_en q10 vdd vss rf_olatch
xlatch11 vss lat_en q11 vdd vss rf_olatch
xlatch12 vss lat_en q12 vdd vss rf_olatch
xlatch13 vss lat_en q13 vdd vss rf_olatch
xlatch14 vss lat_en q14 vdd vss rf_olatch
xlatch15 vss lat_en q15 vdd vss rf_olatch
.ends
xlatches lat_en vdd 0 other_latches

* rd drives a kit flop input and 10 fF of route
xload_rd 0 rd 0 0 vb vb load_q sky130_fd_sc_hd__dfxtp_1
cload_rd rd 0 10f
