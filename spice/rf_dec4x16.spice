* rf_dec4x16
.subckt rf_dec4x16 a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd vss
* predecoder x
xpx a0 a1 en px0 px1 px2 px3 vdd vss rf_predec
* predecoder y
xpy a2 a3 vdd py0 py1 py2 py3 vdd vss rf_predec
* predecoded lines
xwire_px0 px0 vss rf_wire_predec
xwire_px1 px1 vss rf_wire_predec
xwire_px2 px2 vss rf_wire_predec
xwire_px3 px3 vss rf_wire_predec
xwire_py0 py0 vss rf_wire_predec
xwire_py1 py1 vss rf_wire_predec
xwire_py2 py2 vss rf_wire_predec
xwire_py3 py3 vss rf_wire_predec
* word-line drivers, on their own rail
xwl0 px0 py0 wl0 vwl vdd vss rf_wldrv
xwl1 px1 py0 wl1 vwl vdd vss rf_wldrv
xwl2 px2 py0 wl2 vwl vdd vss rf_wldrv
xwl3 px3 py0 wl3 vwl vdd vss rf_wldrv
xwl4 px0 py1 wl4 vwl vdd vss rf_wldrv
xwl5 px1 py1 wl5 vwl vdd vss rf_wldrv
xwl6 px2 py1 wl6 vwl vdd vss rf_wldrv
xwl7 px3 py1 wl7 vwl vdd vss rf_wldrv
xwl8 px0 py2 wl8 vwl vdd vss rf_wldrv
xwl9 px1 py2 wl9 vwl vdd vss rf_wldrv
xwl10 px2 py2 wl10 vwl vdd vss rf_wldrv
xwl11 px3 py2 wl11 vwl vdd vss rf_wldrv
xwl12 px0 py3 wl12 vwl vdd vss rf_wldrv
xwl13 px1 py3 wl13 vwl vdd vss rf_wldrv
xwl14 px2 py3 wl14 vwl vdd vss rf_wldrv
xwl15 px3 py3 wl15 vwl vdd vss rf_wldrv
.ends
