* rf_ctrl with the macro's loads on rclk, rclk_b, rwlr, lat_en and pre_b, for the model's block benches

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* clk edges at 5 and 25 ns; the first edge loads re_q, so benches measure the second
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
xdrive_clk s_clk 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xdrive_re vb 0 0 vb vb re sky130_fd_sc_hd__buf_2
xdrive_idle 0 0 0 vb vb idle sky130_fd_sc_hd__buf_2

xctrl clk we_q re_q rdone rclk rclk_b wl_en_w wl_en_r pre_b lat_en rwlr vdd 0 rf_ctrl

* rdone from the bench: a replica read that ends 4 ns after the second edge, past wl_en_r
* at every corner, and a sense-inverter edge from a kit buffer
vs_rdone s_rdone 0 pwl(0 0 28.95n 0 29.05n {vdd} 35.5n {vdd} 35.6n 0)
xdrive_rdone s_rdone 0 0 vb vb rdone sky130_fd_sc_hd__buf_2

* rwlr: the replica's stack gate and its wire; its own sense output is left alone
xreplica rwlr pre_b rblr rdone_replica vdd 0 rf_replica
xwire_rwlr rwlr 0 rf_wire_regq

* rclk and rclk_b: the 26 input latches and their wires
xwire_rclk rclk 0 rf_wire_rclk
xwire_rclk_b rclk_b 0 rf_wire_rclk
xreg_re re rclk rclk_b re_q vdd 0 rf_dlat
xreg_we idle rclk rclk_b we_q vdd 0 rf_dlat
.subckt idle_registers clk clk_b vdd vss
xreg0 vss clk clk_b q0 vdd vss rf_dlat
xreg1 vss clk clk_b q1 vdd vss rf_dlat
xreg2 vss clk clk_b q2 vdd vss rf_dlat
xreg3 vss clk clk_b q3 vdd vss rf_dlat
xreg4 vss clk clk_b q4 vdd vss rf_dlat
xreg5 vss clk clk_b q5 vdd vss rf_dlat
xreg6 vss clk clk_b q6 vdd vss rf_dlat
xreg7 vss clk clk_b q7 vdd vss rf_dlat
xreg8 vss clk clk_b q8 vdd vss rf_dlat
xreg9 vss clk clk_b q9 vdd vss rf_dlat
xreg10 vss clk clk_b q10 vdd vss rf_dlat
xreg11 vss clk clk_b q11 vdd vss rf_dlat
xreg12 vss clk clk_b q12 vdd vss rf_dlat
xreg13 vss clk clk_b q13 vdd vss rf_dlat
xreg14 vss clk clk_b q14 vdd vss rf_dlat
xreg15 vss clk clk_b q15 vdd vss rf_dlat
xreg16 vss clk clk_b q16 vdd vss rf_dlat
xreg17 vss clk clk_b q17 vdd vss rf_dlat
xreg18 vss clk clk_b q18 vdd vss rf_dlat
xreg19 vss clk clk_b q19 vdd vss rf_dlat
xreg20 vss clk clk_b q20 vdd vss rf_dlat
xreg21 vss clk clk_b q21 vdd vss rf_dlat
xreg22 vss clk clk_b q22 vdd vss rf_dlat
xreg23 vss clk clk_b q23 vdd vss rf_dlat
.ends
xreg_others rclk rclk_b vdd 0 idle_registers
xwire_re_q re_q 0 rf_wire_regq
xwire_we_q we_q 0 rf_wire_regq

* wl_en_w: the enable of the write x predecoder, which stays low
xpx_write idle idle wl_en_w pxw0 pxw1 pxw2 pxw3 vdd 0 rf_predec

* lat_en: the 16 output latches, the wire across 15 columns and the column's own 6.4 um
.subckt latches lat_en vdd vss
xlatch0 vss lat_en q0 vdd vss rf_olatch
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
xwire lat_en vss rf_wire_row
cown lat_en vss '6.4 * wire_ff_per_um * 1f'
.ends
xlat_en_load lat_en vdd 0 latches

* pre_b: the 16 precharge pairs as one gate, and the same wires as lat_en
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 l={precharge_l} w='32*precharge_w' ad='32*precharge_w*0.29'
+ as='32*precharge_w*0.29' pd='2*(32*precharge_w+0.29)' ps='2*(32*precharge_w+0.29)'
xwire_pre_b pre_b 0 rf_wire_row
cown_pre_b pre_b 0 '6.4 * wire_ff_per_um * 1f'
