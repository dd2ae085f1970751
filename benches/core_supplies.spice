* rf16x16_core with every block group on its own supply, for the power and leakage benches
vcell vcell 0 {vdd}
vwd vwd 0 {vdd}
vrs vrs 0 {vdd}
vlat vlat 0 {vdd}
vdec vdec 0 {vdd}
vreg vreg 0 {vdd}
vctrl vctrl 0 {vdd}
vbench vb 0 {vdd}
vdrive vdrv 0 {vdd}

xdut clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 wk
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vcell vwd vrs vlat vdec vreg vctrl 0 rf16x16_core

.save i(vcell) i(vwd) i(vrs) i(vlat) i(vdec) i(vreg) i(vctrl)
.meas tran i_cell avg i(vcell) from=t_start to=t_stop
.meas tran i_wd avg i(vwd) from=t_start to=t_stop
.meas tran i_rs avg i(vrs) from=t_start to=t_stop
.meas tran i_lat avg i(vlat) from=t_start to=t_stop
.meas tran i_dec avg i(vdec) from=t_start to=t_stop
.meas tran i_reg avg i(vreg) from=t_start to=t_stop
.meas tran i_ctrl avg i(vctrl) from=t_start to=t_stop
