# ---------------------------------------------------------------------------
# delay_calculators.tcl: the delay calculators this OpenSTA build offers
# ---------------------------------------------------------------------------

# run as `sta -no_init -no_splash -exit sta/delay_calculators.tcl`; set_delay_calculator takes exactly these
# names and refuses every other
puts "delay_calculators.tcl: calculators [sta::delay_calc_names]"
