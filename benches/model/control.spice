* rf_ctrl with the macro's loads on rclk, lat_en and pre_b, for the model's block benches

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* clk edges at 5 and 25 ns; the first edge loads re_q, so benches measure the second
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
xdrive_clk s_clk 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xdrive_re vb 0 0 vb vb re sky130_fd_sc_hd__buf_2
xdrive_idle 0 0 0 vb vb idle sky130_fd_sc_hd__buf_2

xctrl clk we_q re_q rclk wl_en_w wl_en_r pre_b lat_en vdd 0 rf_ctrl

* rclk: the 26 input registers and their wire
xwire_rclk rclk 0 rf_wire_rclk
xreg_re re rclk re_q vdd 0 rf_dff
xreg_we idle rclk we_q vdd 0 rf_dff
.subckt idle_registers clk vdd vss
xreg0 vss clk q0 vdd vss rf_dff
xreg1 vss clk q1 vdd vss rf_dff
xreg2 vss clk q2 vdd vss rf_dff
xreg3 vss clk q3 vdd vss rf_dff
xreg4 vss clk q4 vdd vss rf_dff
xreg5 vss clk q5 vdd vss rf_dff
xreg6 vss clk q6 vdd vss rf_dff
xreg7 vss clk q7 vdd vss rf_dff
xreg8 vss clk q8 vdd vss rf_dff
xreg9 vss clk q9 vdd vss rf_dff
xreg10 vss clk q10 vdd vss rf_dff
xreg11 vss clk q11 vdd vss rf_dff
xreg12 vss clk q12 vdd vss rf_dff
xreg13 vss clk q13 vdd vss rf_dff
xreg14 vss clk q14 vdd vss rf_dff
xreg15 vss clk q15 vdd vss rf_dff
xreg16 vss clk q16 vdd vss rf_dff
xreg17 vss clk q17 vdd vss rf_dff
xreg18 vss clk q18 vdd vss rf_dff
xreg19 vss clk q19 vdd vss rf_dff
xreg20 vss clk q20 vdd vss rf_dff
xreg21 vss clk q21 vdd vss rf_dff
xreg22 vss clk q22 vdd vss rf_dff
xreg23 vss clk q23 vdd vss rf_dff
.ends
xreg_others rclk vdd 0 idle_registers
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
