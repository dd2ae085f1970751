* rf_column alone: read delay from the read word line to rd, and a write and three reads
* The column is driven by kit buffers on a bench supply; cycles start at 0, 20, 40 and 60 ns.
* cycle 0 writes 1 into row 3, then rows 7 (1), 12 (0) and 3 are read. Rows 0 to 14 but 3 and 12
* hold 1, so their read stacks leak while row 12 is read.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_column.spice

vdut vdd 0 {vdd}
vbench vb 0 {vdd}

.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+ v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
+ v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
+ v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
+ v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

* precharge released 1.0 ns into a cycle, word line and latch enable from 1.3 ns to mid-cycle,
* precharge back 0.2 ns after the word line falls
vs_pre s_pre 0 pwl(0 0 1n 0 1.1n {vdd} 10.2n {vdd} 10.3n 0 21n 0 21.1n {vdd} 30.2n {vdd} 30.3n 0
+ 41n 0 41.1n {vdd} 50.2n {vdd} 50.3n 0 61n 0 61.1n {vdd} 70.2n {vdd} 70.3n 0)
vs_lat s_lat 0 pwl(0 0 1.3n 0 1.4n {vdd} 10n {vdd} 10.1n 0 21.3n 0 21.4n {vdd} 30n {vdd} 30.1n 0
+ 41.3n 0 41.4n {vdd} 50n {vdd} 50.1n 0 61.3n 0 61.4n {vdd} 70n {vdd} 70.1n 0)
vs_wwl3 s_wwl3 0 pwl(0 0 1.3n 0 1.4n {vdd} 9.9n {vdd} 10n 0)
vs_rwl7 s_rwl7 0 pwl(0 0 21.3n 0 21.4n {vdd} 29.9n {vdd} 30n 0)
vs_rwl12 s_rwl12 0 pwl(0 0 41.3n 0 41.4n {vdd} 49.9n {vdd} 50n 0)
vs_rwl3 s_rwl3 0 pwl(0 0 61.3n 0 61.4n {vdd} 69.9n {vdd} 70n 0)
vs_d s_d 0 {vdd}

* drivers
xdrive_pre s_pre 0 0 vb vb pre_b sky130_fd_sc_hd__buf_4
xdrive_lat s_lat 0 0 vb vb lat_en sky130_fd_sc_hd__buf_4
xdrive_wwl3 s_wwl3 0 0 vb vb wwl3 sky130_fd_sc_hd__buf_4
xdrive_rwl7 s_rwl7 0 0 vb vb rwl7 sky130_fd_sc_hd__buf_4
xdrive_rwl12 s_rwl12 0 0 vb vb rwl12 sky130_fd_sc_hd__buf_4
xdrive_rwl3 s_rwl3 0 0 vb vb rwl3 sky130_fd_sc_hd__buf_4
xdrive_d s_d 0 0 vb vb d sky130_fd_sc_hd__buf_2
xdrive_off 0 0 0 vb vb wl_off sky130_fd_sc_hd__buf_4

xcol d pre_b lat_en rd
+ wl_off wl_off wl_off wwl3 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off rwl3 wl_off wl_off wl_off rwl7 wl_off wl_off wl_off wl_off rwl12 wl_off wl_off wl_off
+ vdd vdd vdd vdd 0 rf_column

* rd drives a kit flop input and 10 fF of route
xload_rd 0 rd 0 0 vb vb load_q sky130_fd_sc_hd__dfxtp_1
cload_rd rd 0 10f

.tran 0.05n 80n
.save v(rd) v(rwl7) v(lat_en) v(pre_b) v(xcol.xcell3.q) v(xcol.xcell3.qb)

* read delay of the stored 1 in row 7
.meas tran d_rwl_rd trig v(rwl7) val='vdd/2' rise=1 targ v(rd) val='vdd/2' rise=1 td=21n
.meas tran t_rwl_rd_ns param='d_rwl_rd * 1e9'

* rd at the end of each read cycle, and row 3 after its write
.meas tran rd_row7 find v(rd) at=39.8n
.meas tran rd_row12 find v(rd) at=59.8n
.meas tran rd_row3 find v(rd) at=79.8n
.meas tran q_row3 find v(xcol.xcell3.q) at=19.8n
.meas tran qb_row3 find v(xcol.xcell3.qb) at=19.8n
.meas tran errors param='(rd_row7 < vdd/2 ? 1 : 0) + (rd_row12 > vdd/2 ? 1 : 0) + (rd_row3 < vdd/2 ? 1 : 0) + (q_row3 > qb_row3 ? 0 : 1)'
.end
