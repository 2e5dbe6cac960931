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
# job pool
# ---------------------------------------------------------------------------

def _job(value, delay, error=None):
    def job():
        time.sleep(delay)
        if error is not None:
            raise error
        return value
    job.label = f"job {value}"
    return job


def test_pool_keeps_job_order():
    # later jobs finish first
    jobs = [_job(i, 0.02 * (5 - i)) for i in range(6)]
    out = io.StringIO()
    assert pool.run_all(jobs, workers=3, out=out) == list(range(6))
    lines = out.getvalue().splitlines()
    assert len(lines) == 6 and lines[-1].startswith("[6/6] job ")


def test_pool_raises_a_real_failure():
    first, second = RuntimeError("job 1 failed"), RuntimeError("job 3 failed")
    jobs = [_job(0, 0.0), _job(1, 0.01, first), _job(2, 0.0), _job(3, 0.01, second)]
    with pytest.raises(RuntimeError) as caught:
        pool.run_all(jobs, workers=2, out=io.StringIO())
    assert caught.value is first or caught.value is second


def test_pool_one_worker_at_a_time():
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        return peak[0]
    pool.run_all([job] * 4, workers=1, out=io.StringIO())
    assert peak[0] == 1


def test_pool_refuses_negative_workers():
    with pytest.raises(ValueError, match="need at least one worker"):
        pool.run_all([_job(0, 0.0)], workers=-1, out=io.StringIO())


def test_pool_refuses_zero_workers():
    with pytest.raises(ValueError, match="need at least one worker"):
        pool.run_all([_job(0, 0.0)], workers=0, out=io.StringIO())
