"""The lane driver bench/lane.tcl: its settings table and the ways it must fail before any simulation.

tclsh sources the driver (nothing runs then) or runs it with a short environment; no ngspice run here.
"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def tcl(script, env=None):
    assert shutil.which("tclsh") is not None, "tclsh is not on PATH: the driver's tests can't run"
    return subprocess.run(["tclsh"], input=f"source bench/lane.tcl\n{script}\n", cwd=ROOT, text=True,
                          capture_output=True, env=env, timeout=60)


def settings(name):
    out = tcl(f"puts [lane_settings {name}]")
    assert out.returncode == 0, out.stderr
    return out.stdout


def test_fast_settings_are_klu_on_the_fit():
    text = settings("fast")
    assert "klu" in text and "bench/parts/channel_fit.sp" in text and "bypass" not in text
    assert "maxstep 10p" in text and "w1 16e-9" in text and "bits 300" in text


def test_reference_is_tight_sparse_on_the_ladder():
    text = settings("reference")
    assert "reltol=1e-4" in text and "klu" not in text and "bench/parts/channel.sp" in text


def test_unknown_settings_fail():
    out = tcl("lane_settings nonsense")
    assert out.returncode == 1 and "not a settings name" in out.stderr


def run_driver(tmp_path, **extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "GIQUART_"))}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    env.update(extra)
    for key in [k for k, v in env.items() if v is None]:
        del env[key]
    return subprocess.run(["tclsh", "bench/lane.tcl"], cwd=ROOT, text=True, capture_output=True, env=env,
                          timeout=60)


def test_missing_signoff_variable_fails(tmp_path):
    out = run_driver(tmp_path, SIGNOFF_DIR=None)
    assert out.returncode == 1 and "SIGNOFF_DIR is not set" in out.stderr
    assert out.stdout == ""


def test_whole_bench_needs_the_model_variables(tmp_path):
    # without a code file the lane runs the model bench, which needs the corner's process and temperature
    out = run_driver(tmp_path)
    assert out.returncode == 1 and "SIGNOFF_PROCESS is not set" in out.stderr
    assert out.stdout == ""


def test_missing_code_file_fails(tmp_path):
    out = run_driver(tmp_path, GIQUART_CODES=str(tmp_path / "none.txt"))
    assert out.returncode == 1 and "missing" in out.stderr
    # the knob is named in the report, with its value, before anything else
    assert out.stdout.splitlines() == [
        f"# knob GIQUART_CODES = '{tmp_path / 'none.txt'}' is set: not the bench's own settings, so not a sign-off figure"]


def test_knobs_are_named_in_the_report(tmp_path):
    out = run_driver(tmp_path, GIQUART_BITS="64", GIQUART_SIM="nonsense")
    assert out.returncode == 1 and "not a settings name" in out.stderr
    assert "# knob GIQUART_SIM = 'nonsense' is set" in out.stdout
    assert "# knob GIQUART_BITS = '64' is set" in out.stdout


@pytest.mark.parametrize("cm,says", [("2.5", "not a common mode from 0.8 to 1.6 V"),
                                     ("0.7", "not a common mode from 0.8 to 1.6 V"),
                                     ("one", "not a common mode from 0.8 to 1.6 V")])
def test_transmitter_common_mode_out_of_range_fails(tmp_path, cm, says):
    out = run_driver(tmp_path, GIQUART_TX_CM=cm, GIQUART_CODES=str(tmp_path / "none.txt"))
    assert out.returncode == 1 and says in out.stderr
    assert f"# knob GIQUART_TX_CM = '{cm}' is set" in out.stdout


def test_transmitter_common_mode_needs_the_deck_alone(tmp_path):
    # the model's front end runs at 1.2 V, so another common mode is for the deck alone (a code file)
    out = run_driver(tmp_path, GIQUART_TX_CM="1.0")
    assert out.returncode == 1 and "needs GIQUART_CODES" in out.stderr


@pytest.mark.parametrize("text,last", [("a\nb\n\n", "b"), ("", "no output")])
def test_last_line_of_a_log(tmp_path, text, last):
    log = tmp_path / "x.log"
    log.write_text(text)
    out = tcl(f"puts [lane_last_line {log}]")
    assert out.stdout.strip() == last
