# pll_ctrl timing constraints

# Clocks
create_clock -name clk_logic -period 10.0 [get_ports clk_logic]

# clk_count is 100 MHz in lock and up to 116 MHz while the oscillator is searched
create_clock -name clk_count -period 8.6 [get_ports clk_count]

set clock_names {clk_logic clk_count}
if {[llength [get_ports -quiet st_clk]] > 0} {
    create_clock -name st_clk -period 8.0 [get_ports st_clk]
    lappend clock_names st_clk
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Crossings between the asynchronous clocks
# Every crossing goes through a toggle or two-flop synchroniser, or is a bus held
# by a handshake, so each keeps a bound of the capturing period and loses its hold check.
foreach launch $clock_names {
    foreach capture $clock_names {
        if {$launch eq $capture} continue
        set_max_delay [get_property [get_clocks $capture] period] -ignore_clock_latency \
            -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Register bus
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay 2.0 -clock clk_logic $bus_inputs

set logic_outputs [get_ports {rdata[*] band[*] hold lock cal_fail lost}]
set st_enable [get_ports -quiet st_en]
if {[llength $st_enable] > 0} {
    set logic_outputs [concat $logic_outputs $st_enable]
}
set_output_delay 2.0 -clock clk_logic $logic_outputs

# Asynchronous inputs
# The reset and the analog flags enter through synchronisers.
set_false_path -from [get_ports {rst_n order_iq order_qi vwin_low vwin_high}]

# Self-test samplers and controls
set sampler_inputs [get_ports -quiet {st_i st_q}]
if {[llength $sampler_inputs] > 0} {
    set_input_delay -max 1.0 -clock st_clk $sampler_inputs
    set_input_delay -min 0.2 -clock st_clk $sampler_inputs
}

# The switches and the ring divider read these at least 5 ns after the edge
set st_outputs [get_ports -quiet {st_swap_iq st_swap_pn st_ratio[*]}]
if {[llength $st_outputs] > 0} {
    set_output_delay 3.0 -clock st_clk $st_outputs
}

# The self-test takes the magnification two logic cycles after it has registered the run's
# length and setting, which alone feed the table
set table_inputs [get_cells -quiet {selftest_control.table_count* selftest_control.table_setting*}]
set table_loads [get_cells -quiet {selftest_control.gain[*] selftest_control.gain_flagged*}]
if {[llength $table_inputs] > 0 && [llength $table_loads] > 0} {
    set_multicycle_path -setup 2 -from $table_inputs -to $table_loads
    set_multicycle_path -hold 1 -from $table_inputs -to $table_loads
}
