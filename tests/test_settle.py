# ---------------------------------------------------------------------------
# test_settle.py: the state-setting edge of flop_delay settles at any load
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

from uvula.char import delay
from uvula.char.spec import load
from uvula.spice.session import ngspice_command, run

ROOT  = Path(__file__).resolve().parents[1]
FLOP  = ROOT / "cells" / "dfrtp_2.toml"
HEAVY = 0.322        # pF, past the top of the kit's CLK to Q load axis of dfrtp_2


def test_edge_zero_gets_a_window_sized_by_load(thresholds):
    spec = load(FLOP)
    arc = spec.arcs[0]
    t = thresholds()
    fast = t.ramp_time(delay.FAST_SLEW_NS)
    for cload in (0.0005, 0.05, HEAVY):
        values = delay.flop_point(spec, arc, arc.states[0], t, 1.8, 0.01, cload)
        t1 = float(values["t1"]) / delay.NS
        assert t1 - (0.3 + fast) >= delay.window_ns(spec, delay.FAST_SLEW_NS, fast, cload) - 1e-9
        # data still moves setup_ns before edge 1 at a light load
        assert t1 >= 1.0 + spec.setup_ns - 1e-9


def test_extracted_flop_powers_up_storing_a_one(tmp_path, kit, real_ngspice):
    # the case this guards: the operating point holds Q high, so edge 0 has a full fall to make
    cell = "sky130_fd_sc_hd__dfrtp_2"
    deck = tmp_path / "power_up.sp"
    deck.write_text(f"""power-up state of the extracted dfrtp_2
.lib "{kit.models}" tt
.include "{kit.netlist(cell)}"
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vclk clk 0 0
vd d 0 0
vr r 0 1.8
xdut clk d r vgnd vgnd vpwr vpwr q {cell}
.control
set num_threads=1
op
print v(q)
.endc
.end
""")
    out = subprocess.run([ngspice_command(), "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    line = next(line for line in out.stdout.splitlines() if line.strip().startswith("v(q)"))
    assert float(line.split("=")[1]) > 1.7


def test_heavy_load_point_settles(tmp_path, kit, kit_liberty, corner, real_ngspice):
    spec = load(FLOP)
    arc = spec.arcs[0]
    session = delay.point_session(spec, arc, arc.states[0], corner, kit, kit_liberty.thresholds,
                                  [(0.01, HEAVY)], "heavy")
    run(session, tmp_path)
    values, _ = delay.point_values(spec, arc, arc.states[0], corner, session, kit_liberty.thresholds)
    point = values[(0.01, HEAVY)]
    assert 0.5 < point["cell_rise"] < 5.0
    assert 0.5 < point["cell_fall"] < 5.0
