* Reads of the access bench, shared with the model's read path
* clk edges at 5, 25, 45, 65 and 85 ns; reads of rows 3, 7, 12 and 15. Each address moves 0.35 ns
* before its edge at the source (about 0.3 ns at the pin), the latest that the setup allows,
* since the input latches pass an earlier change to the decoders long before wl_en_r rises.
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
vs_re s_re 0 {vdd}
vs_ra0 s_ra0 0 pwl(0 {vdd} 44.6n {vdd} 44.7n 0 64.6n 0 64.7n {vdd})
vs_ra1 s_ra1 0 pwl(0 {vdd} 44.6n {vdd} 44.7n 0 64.6n 0 64.7n {vdd})
vs_ra2 s_ra2 0 pwl(0 0 24.6n 0 24.7n {vdd})
vs_ra3 s_ra3 0 pwl(0 0 44.6n 0 44.7n {vdd})

.tran 0.1n 85n
