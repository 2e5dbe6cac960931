# ---------------------------------------------------------------------------
# beside_kit.tcl: a written library read after the kit's
# ---------------------------------------------------------------------------

# run as `sta -no_init -no_splash -exit sta/beside_kit.tcl` with KIT_LIBERTY, LIBERTY, VERILOG, TOP,
# SLEWS (port and slew pairs, ns) and LOAD (pF) set; uvula.liberty.beside_kit fails the run on any
# warning or error printed here and compares every value with the written tables

# the kit's library links the design, and the one read after it times every arc it matches
read_liberty $::env(KIT_LIBERTY)
read_liberty $::env(LIBERTY)
puts "beside_kit.tcl: read"

read_verilog $::env(VERILOG)
link_design  $::env(TOP)

# slews and loads
foreach {port slew} $::env(SLEWS) {
    set_input_transition $slew [get_ports $port]
}
set_load $::env(LOAD) [all_outputs]

# every arc of every instance, once per pair of pins
foreach cell [get_cells *] {
    set pairs {}
    foreach edge [join [get_timing_edges -of_objects $cell]] {
        set pair [list [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]]]
        if {[lsearch -exact $pairs $pair] < 0} {
            lappend pairs $pair
        }
    }
    # a setup or recovery check is reported on the late side, a hold or removal on the early one
    foreach pair $pairs {
        foreach side {-max -min} {
            puts "beside_kit.tcl: arcs [lindex $pair 0] [lindex $pair 1] $side"
            report_dcalc -from [lindex $pair 0] -to [lindex $pair 1] $side -digits 7
        }
    }
}

puts "beside_kit.tcl: done"
