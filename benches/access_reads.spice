* Reads of the access bench, shared with the model's read path
* clk edges at 5, 25, 45, 65 and 85 ns; reads of rows 3, 7, 12 and 15
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
vs_re s_re 0 {vdd}
vs_ra0 s_ra0 0 pwl(0 {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd})
vs_ra1 s_ra1 0 pwl(0 {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd})
vs_ra2 s_ra2 0 pwl(0 0 14.95n 0 15.05n {vdd})
vs_ra3 s_ra3 0 pwl(0 0 34.95n 0 35.05n {vdd})

.tran 0.1n 85n
