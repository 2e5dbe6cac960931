# ---------------------------------------------------------------------------
# read_views.tcl: OpenSTA reads a path's Liberty, netlist, SPEF and SDF
# ---------------------------------------------------------------------------

# run as `sta -no_init -no_splash -exit sta/read_views.tcl` with LIBERTY (one or more files), VERILOG, TOP,
# SPEF and SDF (each none or more files) set; uvula.drive.baseline fails the run on any error or warning
# printed here and on any SDF entry reported as not annotated
foreach library $::env(LIBERTY) {
    read_liberty $library
}
read_verilog $::env(VERILOG)
link_design  $::env(TOP)
foreach parasitics $::env(SPEF) {
    read_spef $parasitics
}
foreach delays $::env(SDF) {
    read_sdf $delays
}
puts "read_views.tcl: read"

# SPEF nets, each timed so that the delay calculator reads its parasitics
report_parasitic_annotation
foreach parasitics $::env(SPEF) {
    set file [open $parasitics]
    while {[gets $file line] >= 0} {
        if {[regexp {^\*D_NET\s+(\S+)} $line -> net]} {
            report_net -digits 6 $net
        }
    }
    close $file
}
report_checks -unconstrained -group_path_count 1000 -fields {capacitance slew} -digits 4

# SDF entries
report_annotated_delay -report_unannotated

puts "read_views.tcl: done"
