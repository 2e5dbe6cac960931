# ---------------------------------------------------------------------------
# test_spice.py: ngspice sessions, output parser and job pool
# ---------------------------------------------------------------------------

import io
import threading
import time
from pathlib import Path

import pytest

from uvula.spice import pool
from uvula.spice.session import Session, SpiceError, parse_output, run

UNIT    = Path(__file__).resolve().parent / "cases" / "unit"
DIVIDER = (UNIT / "tiny_divider.sp").read_text()
DECK    = "/run/corner__cell__arc/deck.sp"


# ---------------------------------------------------------------------------
# output parser
# ---------------------------------------------------------------------------

def test_parse_every_name_present():
    text = "No. of Data Rows : 211\np0_0_cell_rise      =  1.250000e-10 targ=  2.1e-09 trig=  2.0e-09\nOMP = -3\n"
    values = parse_output(text, {"p0_0_cell_rise": "cell arc point", "omp": "cell arc point"}, DECK)
    assert values == {"p0_0_cell_rise": 1.25e-10, "omp": -3.0}


def test_parse_first_value_kept():
    assert parse_output("x = 1\nx = 2\n", {"x": "here"}, DECK) == {"x": 1.0}


def test_parse_missing_name_names_context_and_deck():
    text = "a = 1\n"
    with pytest.raises(SpiceError) as caught:
        parse_output(text, {"a": "cell arc point 0,0", "b": "cell arc point 0,1"}, DECK)
    message = str(caught.value)
    assert message.startswith("cell arc point 0,1: measurement b missing")
    assert f"(deck {DECK})" in message


def test_parse_missing_name_quotes_ngspice_error():
    text = "a = 1\nError: measure  b  when(WHEN) : out of interval\n"
    with pytest.raises(SpiceError, match=r"measurement b missing \(Error: measure  b  when"):
        parse_output(text, {"a": "here", "b": "there"}, DECK)


@pytest.mark.parametrize("raw", ["nan", "inf", "-inf", "NaN"])
def test_parse_non_finite_fails(raw):
    with pytest.raises(SpiceError) as caught:
        parse_output(f"a = {raw}\n", {"a": "cell arc point"}, DECK)
    assert f"cell arc point: measurement a = {raw} is not finite (deck {DECK})" == str(caught.value)


def test_parse_failed_word_fails():
    with pytest.raises(SpiceError, match="measurement a missing"):
        parse_output("a = failed\n", {"a": "here"}, DECK)


def test_parse_truncated_output_fails():
    full = "a = 1.0e-10\nb = 2.0e-10\nc = 3.0e-10\n"
    cut = full[:full.index("c =")]
    expected = {"a": "here", "b": "here", "c": "cell arc point 1,1"}
    assert parse_output(full, expected, DECK)["c"] == 3.0e-10
    with pytest.raises(SpiceError, match=r"cell arc point 1,1: measurement c missing"):
        parse_output(cut, expected, DECK)


def test_parse_value_cut_in_exponent_fails():
    with pytest.raises(SpiceError):
        parse_output("a = 1.5e-", {"a": "here"}, DECK)


# ---------------------------------------------------------------------------
# runs of the real ngspice
# ---------------------------------------------------------------------------

def test_run_tiny_deck(tmp_path, real_ngspice):
    session = run(Session("tiny", DIVIDER, {"tcross": "divider"}), tmp_path)
    # hand value: b is half of a 1 V per ns ramp, so 0.25 V at 0.5 ns
    assert session.values["tcross"] == pytest.approx(0.5e-9, rel=1e-3)
    assert session.folder == tmp_path / "tiny"
    assert (session.folder / "deck.sp").read_text() == DIVIDER
    assert "set num_threads=1" in (session.folder / ".spiceinit").read_text().splitlines()
    assert session.cpu_seconds >= 0.0


def test_run_failed_meas_names_measurement(tmp_path, real_ngspice):
    with pytest.raises(SpiceError) as caught:
        run(Session("tiny", DIVIDER, {"tcross": "divider", "never": "divider at 0.9 V"}), tmp_path)
    message = str(caught.value)
    assert message.startswith("divider at 0.9 V: measurement never missing")
    assert str(tmp_path / "tiny" / "deck.sp") in message


def test_run_clears_old_folder(tmp_path, real_ngspice):
    stale = tmp_path / "tiny" / "stale.raw"
    stale.parent.mkdir()
    stale.write_text("old run")
    run(Session("tiny", DIVIDER, {"tcross": "divider"}), tmp_path)
    assert not stale.exists()


# ---------------------------------------------------------------------------
# runs of a stand-in
# ---------------------------------------------------------------------------

def test_run_nonzero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice('echo "x = 1"\nexit 3')
    with pytest.raises(SpiceError) as caught:
        run(Session("exit3", "* deck\n.end\n", {"x": "here"}), tmp_path / "run")
    message = str(caught.value)
    assert message.startswith("exit3: ngspice exited with status 3")
    assert str(tmp_path / "run" / "exit3" / "deck.sp") in message


def test_run_ngspice_not_found(tmp_path, monkeypatch):
    monkeypatch.setenv("UVULA_NGSPICE", "uvula-no-such-ngspice")
    with pytest.raises(SpiceError, match=r"ngspice not found \(looked for 'uvula-no-such-ngspice'"):
        run(Session("absent", "* deck\n.end\n", {"x": "here"}), tmp_path)


def test_run_child_environment(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    fake_ngspice('echo "omp = $OMP_NUM_THREADS"\n'
                 '[ "$1" = "-b" ] && [ "$2" = "deck.sp" ] && [ -f deck.sp ] && echo "deck = 1"\n'
                 'grep -qx "set num_threads=1" .spiceinit && echo "threads = 1"\n'
                 '[ "$SPICE_USERINIT_DIR" = "$(pwd)" ] && echo "init = 1"\n'
                 "exit 0")
    names = {"omp": "env", "deck": "args", "threads": "spiceinit", "init": "init folder"}
    session = run(Session("environment", "* deck\n.end\n", names), tmp_path)
    assert session.values == {"omp": 1.0, "deck": 1.0, "threads": 1.0, "init": 1.0}


# ---------------------------------------------------------------------------
# session runner
# ---------------------------------------------------------------------------

# a stand-in that records its start and end and fails in folders named bad*
TIMED = """date +%s.%N > started
sleep 0.2
date +%s.%N > ended
case "$(basename "$(pwd)")" in bad*) echo "Error: planted failure"; exit 3;; esac
echo "x = 1"
"""


def _sessions(*labels):
    return [Session(label, "* deck\n.end\n", {"x": label}) for label in labels]


def _peak(folders):
    events = []
    for folder in folders:
        events += [(float((folder / "started").read_text()), 1), (float((folder / "ended").read_text()), -1)]
    running = peak = 0
    for _, step in sorted(events):
        running += step
        peak = max(peak, running)
    return peak


def test_runner_limits_sessions_from_many_threads(tmp_path, fake_ngspice):
    fake_ngspice(TIMED)
    runner = pool.Runner(tmp_path / "run", workers=2, out=io.StringIO())
    groups = [_sessions(f"job{k}a", f"job{k}b") for k in range(3)]
    returned = [None] * 3

    def work(k):
        returned[k] = runner.run_many(groups[k])
    threads = [threading.Thread(target=work, args=(k,)) for k in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert returned == groups
    assert all(s.values == {"x": 1.0} for group in groups for s in group)
    assert _peak([s.folder for group in groups for s in group]) == 2
    assert runner.done == 6 and len(runner.sessions) == 6
    assert len(runner.out.getvalue().splitlines()) == 6


def test_runner_one_worker(tmp_path, fake_ngspice):
    fake_ngspice(TIMED)
    runner = pool.Runner(tmp_path / "run", workers=1, out=io.StringIO())
    sessions = runner.run_many(_sessions("one", "two", "three"))
    assert _peak([s.folder for s in sessions]) == 1


def test_runner_raises_real_failure(tmp_path, fake_ngspice):
    fake_ngspice(TIMED)
    runner = pool.Runner(tmp_path / "run", workers=1, out=io.StringIO())
    with pytest.raises(SpiceError, match=r"^bad: ngspice exited with status 3"):
        runner.run_many(_sessions("first", "second", "bad", "fourth"))
    # the runner stays stopped for every later session
    with pytest.raises(RuntimeError, match="stopped after another job failed"):
        runner.run_many(_sessions("later"))


def test_runner_stops_waiting_sessions(tmp_path, fake_ngspice):
    fake_ngspice(TIMED)
    runner = pool.Runner(tmp_path / "run", workers=1, out=io.StringIO())
    caught = []

    def failing():
        try:
            runner.run_many(_sessions("bad"))
        except SpiceError as error:
            caught.append(error)
    thread = threading.Thread(target=failing)
    thread.start()
    # the failing session holds the only slot before the others ask for it
    started = tmp_path / "run" / "bad" / "started"
    for _ in range(200):
        if started.exists():
            break
        time.sleep(0.01)
    assert started.exists()
    with pytest.raises(RuntimeError, match="stopped after another job failed"):
        runner.run_many(_sessions("waiting0", "waiting1"))
    thread.join()
    assert len(caught) == 1 and str(caught[0]).startswith("bad: ngspice exited with status 3")
    assert not (tmp_path / "run" / "waiting0").exists() and not (tmp_path / "run" / "waiting1").exists()


@pytest.mark.parametrize("workers", [0, -2])
def test_runner_refuses_no_workers(tmp_path, workers):
    with pytest.raises(ValueError, match="need at least one worker"):
        pool.Runner(tmp_path, workers=workers)
