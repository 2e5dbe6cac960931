# Probe decks of the plan's second review

These decks are the ngspice probes behind case 1 of the second review (doc/design_review.rst). They are kept as cases, not run by `make test`. `{models}` and `{netlist}` stand for `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`. Each deck was run as `ngspice -b DECK` in a folder whose .spiceinit holds `set num_threads=1`, `set ng_nomodcheck` and `set ngbehavior=hsa`.

| deck | sweep of the GATE fall against the CLK rise |
|---|---|
| dlclkp_1_gate_runt.sp | -300 to +100 ps in 10 ps steps, CLK slews 0.01 and 0.5 ns |
| dlclkp_1_gate_runt_001.sp | 0.2 ps steps at both boundaries, CLK slew 0.01 ns |
| dlclkp_1_gate_runt_05.sp | 0.2 ps steps at both boundaries, CLK slew 0.5 ns |

tests/cases/probes/time_step_dlclkp_1.sp is the time-step probe quoted in doc/method.rst, run the same way. tests/cases/probes/leakage_settling_dfrtp_2.sp is the leakage probe quoted in the same note, run the same way.
