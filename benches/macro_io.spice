* Input drivers and rd loads shared by the whole-macro benches
* Each pin is driven from its PWL source s_PIN by a kit buffer on the driver supply vdrv

* weak-write pass off
vwk wk 0 0

* input buffers
xdrive_clk s_clk 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrive_we s_we 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrive_wa0 s_wa0 0 0 vdrv vdrv wa0 sky130_fd_sc_hd__buf_2
xdrive_wa1 s_wa1 0 0 vdrv vdrv wa1 sky130_fd_sc_hd__buf_2
xdrive_wa2 s_wa2 0 0 vdrv vdrv wa2 sky130_fd_sc_hd__buf_2
xdrive_wa3 s_wa3 0 0 vdrv vdrv wa3 sky130_fd_sc_hd__buf_2
xdrive_wd0 s_wd0 0 0 vdrv vdrv wd0 sky130_fd_sc_hd__buf_2
xdrive_wd1 s_wd1 0 0 vdrv vdrv wd1 sky130_fd_sc_hd__buf_2
xdrive_wd2 s_wd2 0 0 vdrv vdrv wd2 sky130_fd_sc_hd__buf_2
xdrive_wd3 s_wd3 0 0 vdrv vdrv wd3 sky130_fd_sc_hd__buf_2
xdrive_wd4 s_wd4 0 0 vdrv vdrv wd4 sky130_fd_sc_hd__buf_2
xdrive_wd5 s_wd5 0 0 vdrv vdrv wd5 sky130_fd_sc_hd__buf_2
xdrive_wd6 s_wd6 0 0 vdrv vdrv wd6 sky130_fd_sc_hd__buf_2
xdrive_wd7 s_wd7 0 0 vdrv vdrv wd7 sky130_fd_sc_hd__buf_2
xdrive_wd8 s_wd8 0 0 vdrv vdrv wd8 sky130_fd_sc_hd__buf_2
xdrive_wd9 s_wd9 0 0 vdrv vdrv wd9 sky130_fd_sc_hd__buf_2
xdrive_wd10 s_wd10 0 0 vdrv vdrv wd10 sky130_fd_sc_hd__buf_2
xdrive_wd11 s_wd11 0 0 vdrv vdrv wd11 sky130_fd_sc_hd__buf_2
xdrive_wd12 s_wd12 0 0 vdrv vdrv wd12 sky130_fd_sc_hd__buf_2
xdrive_wd13 s_wd13 0 0 vdrv vdrv wd13 sky130_fd_sc_hd__buf_2
xdrive_wd14 s_wd14 0 0 vdrv vdrv wd14 sky130_fd_sc_hd__buf_2
xdrive_wd15 s_wd15 0 0 vdrv vdrv wd15 sky130_fd_sc_hd__buf_2
xdrive_re s_re 0 0 vdrv vdrv re sky130_fd_sc_hd__buf_2
xdrive_ra0 s_ra0 0 0 vdrv vdrv ra0 sky130_fd_sc_hd__buf_2
xdrive_ra1 s_ra1 0 0 vdrv vdrv ra1 sky130_fd_sc_hd__buf_2
xdrive_ra2 s_ra2 0 0 vdrv vdrv ra2 sky130_fd_sc_hd__buf_2
xdrive_ra3 s_ra3 0 0 vdrv vdrv ra3 sky130_fd_sc_hd__buf_2

* each rd drives a kit flop input and 10 fF of route
xload_0 0 rd0 0 0 vb vb load_q0 sky130_fd_sc_hd__dfxtp_1
cload_0 rd0 0 10f
xload_1 0 rd1 0 0 vb vb load_q1 sky130_fd_sc_hd__dfxtp_1
cload_1 rd1 0 10f
xload_2 0 rd2 0 0 vb vb load_q2 sky130_fd_sc_hd__dfxtp_1
cload_2 rd2 0 10f
xload_3 0 rd3 0 0 vb vb load_q3 sky130_fd_sc_hd__dfxtp_1
cload_3 rd3 0 10f
xload_4 0 rd4 0 0 vb vb load_q4 sky130_fd_sc_hd__dfxtp_1
cload_4 rd4 0 10f
xload_5 0 rd5 0 0 vb vb load_q5 sky130_fd_sc_hd__dfxtp_1
cload_5 rd5 0 10f
xload_6 0 rd6 0 0 vb vb load_q6 sky130_fd_sc_hd__dfxtp_1
cload_6 rd6 0 10f
xload_7 0 rd7 0 0 vb vb load_q7 sky130_fd_sc_hd__dfxtp_1
cload_7 rd7 0 10f
xload_8 0 rd8 0 0 vb vb load_q8 sky130_fd_sc_hd__dfxtp_1
cload_8 rd8 0 10f
xload_9 0 rd9 0 0 vb vb load_q9 sky130_fd_sc_hd__dfxtp_1
cload_9 rd9 0 10f
xload_10 0 rd10 0 0 vb vb load_q10 sky130_fd_sc_hd__dfxtp_1
cload_10 rd10 0 10f
xload_11 0 rd11 0 0 vb vb load_q11 sky130_fd_sc_hd__dfxtp_1
cload_11 rd11 0 10f
xload_12 0 rd12 0 0 vb vb load_q12 sky130_fd_sc_hd__dfxtp_1
cload_12 rd12 0 10f
xload_13 0 rd13 0 0 vb vb load_q13 sky130_fd_sc_hd__dfxtp_1
cload_13 rd13 0 10f
xload_14 0 rd14 0 0 vb vb load_q14 sky130_fd_sc_hd__dfxtp_1
cload_14 rd14 0 10f
xload_15 0 rd15 0 0 vb vb load_q15 sky130_fd_sc_hd__dfxtp_1
cload_15 rd15 0 10f
