# rf_bist constraints, ns and pF

current_design rf_bist

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
# Kit buffers drive the inputs. Each output is estimated at one register input of the
# macro or of the system plus a short wire, about 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set to_macro  [get_ports {we wa[*] wd[*] re ra[*] wk}]
set from_macro [get_ports {rd[*]}]
set system [get_ports {sys_we sys_wa[*] sys_wd[*] sys_re sys_ra[*] test_mode start weak_en rst_n}]
set result [get_ports {done fail fail_addr[*] fail_pass}]

# Budgets count from the mean clock arrival at our registers, which we take as the edge
# that the macro and the system see. Before the tree is built this is plain -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the macro's published input setup (0.3 ns before) and hold (0.6 ns after the rising clk edge)
set_output_delay {*}$outside -max 0.3 $to_macro
set_output_delay {*}$outside -min -0.6 $to_macro

# rd settles between the earliest access (1.0 ns) and the read access limit (5.0 ns)
set_input_delay {*}$outside -max 5.0 $from_macro
set_input_delay {*}$outside -min 1.0 $from_macro

# the system's budget for its ports, test_mode, start, weak_en and rst_n (1.0 to 10.0 ns)
set_input_delay {*}$outside -max 10.0 $system
set_input_delay {*}$outside -min 1.0 $system

# the system's budget for done, fail, fail_addr and fail_pass
set_output_delay {*}$outside -max 2.0 $result
set_output_delay {*}$outside -min 0.0 $result
