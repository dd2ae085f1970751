* rf_replica alone: replica word line to rdone, and three read and precharge cycles
* Kit buffers on a bench supply drive rwl and pre_b; cycles start at 0, 10 and 20 ns.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_replica.spice

vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* precharge released 1.0 ns into a cycle, word line from 1.3 ns to 5.9 ns,
* precharge back 0.2 ns after the word line falls
vs_pre s_pre 0 pwl(0 0 1n 0 1.1n {vdd} 6.2n {vdd} 6.3n 0 11n 0 11.1n {vdd} 16.2n {vdd} 16.3n 0
+ 21n 0 21.1n {vdd} 26.2n {vdd} 26.3n 0)
vs_rwl s_rwl 0 pwl(0 0 1.3n 0 1.4n {vdd} 5.9n {vdd} 6n 0 11.3n 0 11.4n {vdd} 15.9n {vdd} 16n 0
+ 21.3n 0 21.4n {vdd} 25.9n {vdd} 26n 0)

* drivers
xdrive_pre s_pre 0 0 vb vb pre_b sky130_fd_sc_hd__buf_4
xdrive_rwl s_rwl 0 0 vb vb rwl sky130_fd_sc_hd__buf_4

xrep rwl pre_b rbl rdone vdd 0 rf_replica

* rdone drives one gate input of the timing block
cload_rdone rdone 0 3f

.tran 0.02n 30n
.save v(rwl) v(pre_b) v(rbl) v(rdone)

* first read
.meas tran d_rwl_rdone trig v(rwl) val='vdd/2' rise=1 targ v(rdone) val='vdd/2' rise=1
.meas tran t_rwl_rdone_ns param='d_rwl_rdone * 1e9'

* rdone at the end of each read and after each precharge
.meas tran read1 find v(rdone) at=5.8n
.meas tran read2 find v(rdone) at=15.8n
.meas tran read3 find v(rdone) at=25.8n
.meas tran idle1 find v(rdone) at=9.8n
.meas tran idle2 find v(rdone) at=19.8n
.meas tran idle3 find v(rdone) at=29.8n
.meas tran read_errors param='(read1 < vdd/2 ? 1 : 0) + (read2 < vdd/2 ? 1 : 0) + (read3 < vdd/2 ? 1 : 0)'
.meas tran idle_errors param='(idle1 > vdd/2 ? 1 : 0) + (idle2 > vdd/2 ? 1 : 0) + (idle3 > vdd/2 ? 1 : 0)'
.meas tran errors param='read_errors + idle_errors'
.end
