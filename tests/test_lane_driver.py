"""The lane driver bench/lane.tcl: its settings table and the ways it must fail before any simulation.

tclsh sources the driver (nothing runs then) or runs it with a short environment; no ngspice run here.
"""

import os
import shutil
import subprocess

import pytest
from pathlib import Path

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
    assert "method=trap" in text and "gear" not in text
    assert "maxstep 15p" in text and "w1 16e-9" in text and "bits 300" in text
    # the bench phases as behavioural sources (no breakpoints), the same trapezoids as phases.sp's
    assert "bench/parts/phases_fn.sp phases_fn" in text


def test_older_settings_keep_the_pulse_phases():
    text = settings("fast10")
    assert "method=gear maxord=2 klu" in text and "maxstep 10p" in text
    assert "bench/parts/phases.sp phases" in text and "phases_fn" not in text
    for name in ("first_cut", "reference", "klu", "trap", "step20"):
        assert "bench/parts/phases.sp phases" in settings(name), name


def test_converged_settings_are_fast_at_5ps():
    fast = settings("fast")
    for name, method in (("converged", "method=trap klu"), ("converged_gear", "method=gear maxord=2 klu")):
        text = settings(name)
        assert method in text and "maxstep 5p" in text and "maxstep 15p" not in text, name
        # everything else as the default's: the same fit, phases, window and bits
        for part in ("bench/parts/channel_fit.sp", "bench/parts/phases_fn.sp phases_fn", "w1 16e-9", "bits 300"):
            assert part in text and part in fast, (name, part)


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


@pytest.mark.parametrize("vppd", ["2.5", "0.005", "big"])
def test_transmitter_swing_out_of_range_fails(tmp_path, vppd):
    out = run_driver(tmp_path, GIQUART_TX_VPPD=vppd, GIQUART_CODES=str(tmp_path / "none.txt"))
    assert out.returncode == 1 and "not a swing from 0.01 to 2 Vppd" in out.stderr
    assert f"# knob GIQUART_TX_VPPD = '{vppd}' is set" in out.stdout


def test_transmitter_swing_needs_params_made_at_it(tmp_path):
    # the model bench's front end runs at 1.45 Vppd: another swing needs a params file made at it
    out = run_driver(tmp_path, GIQUART_TX_VPPD="0.3")
    assert out.returncode == 1 and "needs GIQUART_PARAMS" in out.stderr
    made = tmp_path / "p.json"
    made.write_text('{"values": {"tx_vppd_v": 1.45}}')
    out = run_driver(tmp_path, GIQUART_TX_VPPD="0.3", GIQUART_PARAMS=str(made))
    assert out.returncode == 1 and "not made at that swing (its tx_vppd_v: 1.45)" in out.stderr
    made.write_text('{"values": {"tx_vppd_v": 0.25}}')
    out = run_driver(tmp_path, GIQUART_TX_VPPD="0.3", GIQUART_PARAMS=str(made))
    assert out.returncode == 1 and "its tx_vppd_v: 0.25" in out.stderr
    out = run_driver(tmp_path, GIQUART_TX_VPPD="0.3", GIQUART_PARAMS=str(tmp_path / "absent.json"))
    assert out.returncode == 1 and "GIQUART_PARAMS" in out.stderr


def test_transmitter_swing_is_passed_to_the_transmitter():
    text = Path(ROOT, "bench", "lane.tcl").read_text()
    assert "--cm $tx_cm --vppd $tx_vppd" in text


@pytest.mark.parametrize("text,last", [("a\nb\n\n", "b"), ("", "no output")])
def test_last_line_of_a_log(tmp_path, text, last):
    log = tmp_path / "x.log"
    log.write_text(text)
    out = tcl(f"puts [lane_last_line {log}]")
    assert out.stdout.strip() == last


# --- data-rate modes: GIQUART_MODE (model/modes.py)

def driver_env(tmp_path, **extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "GIQUART_"))}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    env.update(extra)
    return env


def config(tmp_path, **extra):
    out = tcl("set c [lane_config]\nforeach k {mode ui rate bits tstop w1 w2} {puts \"$k=[dict get $c $k]\"}",
              env=driver_env(tmp_path, **extra))
    assert out.returncode == 0, out.stderr
    return dict(line.split("=", 1) for line in out.stdout.splitlines() if not line.startswith("#"))


@pytest.mark.parametrize("mode, ui, bits, tstop", [("qr", 500e-12, 300, 152e-9), ("hr", 1e-9, 284, 286e-9),
                                                  ("fr", 2e-9, 274, 550e-9)])
def test_mode_sets_the_transmitter_and_length(tmp_path, mode, ui, bits, tstop):
    extra = {} if mode == "qr" else {"GIQUART_MODE": mode}
    c = config(tmp_path, GIQUART_CODES=f"tests/cases/lane_codes_{'hr' if mode == 'qr' else mode}.txt", **extra)
    assert (c["mode"], float(c["ui"]), int(c["bits"])) == (mode, ui, bits)
    assert float(c["tstop"]) == pytest.approx(tstop, rel=1e-9)
    # the compared window (16 ns to 4 ns before the end) holds 264 of the mode's bits or more
    assert (float(c["w2"]) - float(c["w1"])) / ui >= 264 - 1e-6
    # GIQUART_BITS still wins
    assert int(config(tmp_path, GIQUART_CODES="tests/cases/lane_codes_fr.txt", GIQUART_BITS="64",
                      **extra)["bits"]) == 64


def test_unknown_mode_fails_and_is_named(tmp_path):
    out = run_driver(tmp_path, GIQUART_MODE="nokit", GIQUART_CODES="tests/cases/lane_codes_hr.txt")
    assert out.returncode == 1 and "GIQUART_MODE = nokit: not a mode (qr, hr, fr)" in out.stderr
    assert "# knob GIQUART_MODE = 'nokit' is set" in out.stdout


def test_missing_params_file_fails(tmp_path):
    out = run_driver(tmp_path, GIQUART_MODE="hr", GIQUART_PARAMS=str(tmp_path / "none.json"))
    assert out.returncode == 1 and "missing" in out.stderr and "none.json" in out.stderr
    assert "# knob GIQUART_PARAMS" in out.stdout
    # a params file stands in for the model bench: its process and temperature are not needed
    assert "SIGNOFF_PROCESS" not in out.stderr


@pytest.mark.parametrize("mode, rate, codes", [("hr", "1 Gb/s", "10 18 26 34"), ("fr", "500 Mb/s", "58 2 10 18")])
def test_mode_deck_sources_and_title(tmp_path, mode, rate, codes):
    # the sources and the deck as the lane writes them in a mode (tx.py and codes.py run; no ngspice)
    out = tcl("set c [lane_config]\nlane_sources $c\nputs [lane_write_deck $c]",
              env=driver_env(tmp_path, GIQUART_MODE=mode, GIQUART_CODES=f"tests/cases/lane_codes_{mode}.txt"))
    assert out.returncode == 0, out.stderr
    ui = {"hr": "1e-09", "fr": "2e-09"}[mode]
    assert f"ui={ui} edge=3e-11" in (tmp_path / "tx.sp").read_text()
    assert (tmp_path / "codes.sp").read_text().splitlines()[0] == (
        f"* rotator codes ROT0..ROT3 = {codes} (edge code {codes.split()[0]}, data offset 0, corner tt, mode {mode})")
    deck = (tmp_path / "lane.sp").read_text()
    bits = {"hr": 284, "fr": 274}[mode]
    assert deck.splitlines()[0].endswith(f"PRBS7 seed 127, {bits} bits at {rate} (fast settings)")
    assert f"tran 2p {({'hr': '2.86e-7', 'fr': '5.5e-7'})[mode]} 0 15p" in deck
    assert ".options method=trap klu" in deck
    assert "/bench/parts/phases_fn.sp" in deck and "Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases_fn" in deck


@pytest.mark.parametrize("mode, given", [("qr", False), ("fr", False), ("hr", True)])
def test_logic_and_margin_get_the_params_path(tmp_path, mode, given):
    # the logic's and the margin's command lines, from a stub in place of Python that prints its arguments and
    # fails: the params path is the model bench's (or GIQUART_PARAMS's), never a dict key of the same name
    stub = tmp_path / "stub.sh"
    stub.write_text("#!/bin/sh\necho \"$@\"\nexit 1\n")
    stub.chmod(0o755)
    params = tmp_path / "given.json" if given else tmp_path / "model" / "params.json"
    params.parent.mkdir(exist_ok=True)
    params.write_text("{}")
    extra = dict(SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25")
    if mode != "qr":
        extra["GIQUART_MODE"] = mode
    if given:
        extra["GIQUART_PARAMS"] = str(params)
    env = driver_env(tmp_path, **extra)
    for step, log in (("lane_logic $c $p", "logic.log"),
                      ("lane_margin $c $p [dict create code 3 offset 0]", None)):
        out = tcl(f"set c [lane_config]\ndict set c python {stub}\nset p {params}\n{step}", env=env)
        assert out.returncode == 1
        said = (tmp_path / log).read_text() if log else out.stderr
        assert f"{params} " in said, said
    logic = (tmp_path / "logic.log").read_text().split()
    assert logic[:4] == ["bench/logic/lock_codes.py", str(params), "--out", str(tmp_path / "logic")]
    assert logic[4:] == ([] if mode == "qr" else ["--mode", mode])


@pytest.mark.parametrize("mode", ["qr", "hr"])
def test_replay_command_and_failure(tmp_path, mode):
    # step 5, the replay into the RTL's data output: its command line from a stub in place of Python (the raw
    # file of step 3, the window, the lane's code and offset and mode); a replay that fails fails the lane,
    # and one that prints no bit count does too
    stub = tmp_path / "stub.sh"
    stub.write_text("#!/bin/sh\necho \"$@\" 1>&2\nexit 1\n")
    stub.chmod(0o755)
    extra = dict(SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25")
    if mode != "qr":
        extra["GIQUART_MODE"] = mode
    env = driver_env(tmp_path, **extra)
    out = tcl(f"set c [lane_config]\ndict set c python {stub}\nlane_replay $c [dict create code 57 offset -3]",
              env=env)
    assert out.returncode == 1 and "lane: lane_replay" in out.stderr
    said = out.stderr.split()
    i = said.index("bench/logic/lane_replay.py")
    assert said[i + 1] == str(tmp_path / "lane.raw") and said[i + 2:i + 4] == ["--vdd", "1.8"]
    assert said[said.index("--code") + 1] == "57" and said[said.index("--offset") + 1] == "-3"
    assert said[said.index("--mode") + 1] == mode
    quiet = tmp_path / "quiet.sh"
    quiet.write_text("#!/bin/sh\necho replay_words = 3\nexit 0\n")
    quiet.chmod(0o755)
    out = tcl(f"set c [lane_config]\ndict set c python {quiet}\nlane_replay $c [dict create code 57 offset 0]",
              env=env)
    assert out.returncode == 1 and "printed no 'replay_bits = N'" in out.stderr
