# ---------------------------------------------------------------------------
# time_path.tcl: clock path arrivals and slews per delay calculator
# ---------------------------------------------------------------------------

# run as `sta -no_init -no_splash -exit sta/time_path.tcl` with LIBERTY, VERILOG, TOP, SPEF, CLOCK (input
# port), SLEW (ns), HALF (ns, the falling clock edge), LOADS (port and pF pairs), TIES (port and 0 or 1
# pairs), PINS and CALCULATORS set, and SDF where the delays come from a file; uvula.drive.baseline fails
# the run on any error or warning printed here
puts "time_path.tcl: calculators [sta::delay_calc_names]"

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design  $::env(TOP)
read_spef    $::env(SPEF)
if {[info exists ::env(SDF)]} {
    read_sdf $::env(SDF)
}
set_cmd_units -time ns -capacitance pF

# clock, side pins and loads
create_clock -name clock -period [expr {2 * $::env(HALF)}] -waveform [list 0 $::env(HALF)] \
    [get_ports $::env(CLOCK)]
set_input_transition $::env(SLEW) [get_ports $::env(CLOCK)]
set_propagated_clock [all_clocks]
foreach {port value} $::env(TIES) {
    set_case_analysis $value [get_ports $port]
}
foreach {port load} $::env(LOADS) {
    set_load $load [get_ports $port]
}

foreach calculator $::env(CALCULATORS) {
    set_delay_calculator $calculator
    puts "time_path.tcl: calculator $calculator"
    foreach pin $::env(PINS) {
        puts "time_path.tcl: pin $pin"
        report_arrival -digits 7 $pin
        report_slews -digits 7 $pin
    }
}

puts "time_path.tcl: done"
