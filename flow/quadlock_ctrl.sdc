# asap7: times in ps, capacitances in fF
current_design quadlock_ctrl

set clk_period 4000

# REF_CK and REF_CK_LATE, T/8 apart
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_late -period $clk_period -waveform [list 500 [expr 500 + $clk_period / 2]] [get_ports clk_late]

# the fastest band at ff runs the ring near 16 GHz, so DIV_I reaches 16 GHz / 28 during a
# band search that fails, not only the 250 MHz of lock
set div_period 1750
create_clock -name div_i -period $div_period [get_ports div_i]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# register interface and reset from the REF_CK domain
set host_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -max [expr $clk_period * 0.2] -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs

# the comparator decides on REF_CK_LATE; 1 ns is a budget, not cmp_sa's measured delay (about 50 ps
# at tt in the comparator bench)
set_input_delay -max 1000 -clock clk_late [get_ports cmp_up]
set_input_delay -min 0 -clock clk_late [get_ports cmp_up]

# DIV_Q moves a quarter divider period after DIV_I and only feeds a synchroniser
set_input_delay -max [expr $div_period / 4] -clock div_i [get_ports div_q]
set_input_delay -min [expr $div_period / 4] -clock div_i [get_ports div_q]

set_output_delay -max [expr $clk_period * 0.2] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# capacitor bank switches and level shifters of the analog cells: 4 fF is an estimate, their gate
# loads are not extracted
set_load 4 [all_outputs]

# div_i is asynchronous to the reference. The counts cross on two-flop synchronisers, and the
# multi-bit ones are Gray counts (DIV_I edges into REF_CK, the watchdog's reference count into
# DIV_I), so each path is bounded to one divider period for its bits' skew, and has no hold check.
# One path has no synchroniser: the watchdog's ref_lost, a DIV_I register, reaches lock, lol and
# reg_rdata through gates; the bound below is all that times it.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_i] -to [get_clocks {clk clk_late}]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks {clk clk_late}] -to [get_clocks div_i]
set_false_path -hold -from [get_clocks div_i] -to [get_clocks {clk clk_late}]
set_false_path -hold -from [get_clocks {clk clk_late}] -to [get_clocks div_i]

# Reset release needs no timing into the REF_CK_LATE and DIV_I registers. The sequencer holds
# the dividers off (div_en low) through the 512 bias cycles after release, so no DIV_I edge
# meets it, and the two REF_CK_LATE registers only synchronise the stopped divider's outputs.
set_false_path -from [get_ports rst_n] -to [get_clocks {clk_late div_i}]
