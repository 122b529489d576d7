# Routed pll_ctrl at one corner

# Read the routed design with this corner's library alone
foreach library $::env(JUDGE_LIBERTY) {
    read_liberty $library
}
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
read_spef $::env(JUDGE_SPEF)
set_propagated_clock [all_clocks]

# Report what the checks cannot see
puts "unconstrained endpoints:"
check_setup -unconstrained_endpoints -generated_clocks -loops

if {$::env(JUDGE_MODE) eq "timing"} {
    # Derate cells and nets by 5% both ways
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -early -net_delay 0.95
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -late -net_delay 1.05

    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    puts "setup_slack = [format %.4f [worst_slack -max]]"
    puts "hold_slack = [format %.4f [worst_slack -min]]"

    # Count nets that break the antenna rule on the routed wires
    puts "antenna_violations = [check_antennas]"

    # Write this corner's delays for the gate-level run
    if {[info exists ::env(JUDGE_SDF)]} {
        write_sdf -no_timestamp $::env(JUDGE_SDF)
        puts "delays written to $::env(JUDGE_SDF)"
    }
} else {
    # Run every clock, self-test included
    # Inputs toggle at a tenth of their clock, the tool's default, written out here.
    # Registers and gates take the activity that the tool propagates from them.
    set_power_activity -input -activity 0.1 -duty 0.5
    report_power -digits 6

    # Each group gives internal, switching, leakage and total power in W: the design,
    # then the sequential, combinational and clock groups.
    set power [sta::design_power [sta::cmd_scene]]
    puts "power_total_w = [format %.6e [lindex $power 3]]"
    puts "power_clock_w = [format %.6e [lindex $power 15]]"

    # Idle the self-test
    # A set activity on the st_clk port does not stop its clock tree, so the clock is removed.
    # Its sampler inputs stay still and each of its registers holds its state, while
    # clk_logic and clk_count run with the activity above.
    set test_clock [get_clocks -quiet st_clk]
    if {[llength $test_clock] == 0} {
        error "no clock st_clk to idle"
    }
    set test_registers [all_registers -clock $test_clock]
    set test_outputs [get_pins -of_objects $test_registers -filter "direction == output"]
    puts "self-test registers held: [llength $test_registers]"
    delete_clock $test_clock
    set_power_activity -input_ports [get_ports {st_clk st_i st_q}] -activity 0 -duty 0.5
    set_power_activity -pins $test_outputs -activity 0 -duty 0.5
    report_power -digits 6

    set power [sta::design_power [sta::cmd_scene]]
    puts "power_idle_w = [format %.6e [lindex $power 3]]"

    # Lock with the self-test idle, from the gate-level run's own switching
    # The activities set above are removed first, so every pin takes its VCD figure or,
    # where the VCD has none, what OpenSTA propagates to it.
    if {![file readable $::env(JUDGE_VCD)]} {
        error "no VCD $::env(JUDGE_VCD)"
    }
    unset_power_activity -input
    unset_power_activity -input_ports [get_ports {st_clk st_i st_q}]
    unset_power_activity -pins $test_outputs
    read_vcd -scope $::env(JUDGE_VCD_SCOPE) $::env(JUDGE_VCD)

    # Remove the clocks once the VCD is read
    # OpenSTA gives every pin of a clock network the clock's own rate and passes over its
    # VCD figure, so a stopped clock would still be counted as running.
    foreach clock [all_clocks] {
        delete_clock $clock
    }

    # Count the signal pins that the VCD annotated
    set annotated 0
    set unannotated {}
    foreach pin [get_pins -hierarchical *] {
        if {[get_property $pin direction] ni {input output bidirect}} continue
        if {[lindex [get_property $pin activity] 2] eq "vcd"} {
            incr annotated
        } else {
            lappend unannotated [get_full_name $pin]
        }
    }
    puts "unannotated pins, first 20: [lrange $unannotated 0 19]"
    puts "vcd_pins_annotated = $annotated"
    puts "vcd_pins_unannotated = [llength $unannotated]"

    report_power -digits 6
    set power [sta::design_power [sta::cmd_scene]]
    puts "power_locked_w = [format %.6e [lindex $power 3]]"
    puts "power_locked_clock_w = [format %.6e [lindex $power 15]]"
}
