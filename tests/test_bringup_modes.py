"""bench/bringup's data-rate modes: each mode's figures from known records (HR's 32-code UI and its 'at least'
sides, FR's margin not measured), the suffixed names in both orders of the ppm runs, the mode list, a record
of another mode refused, and the runs' order and folders whatever --jobs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "bringup"))

import bringup  # noqa: E402
import fwlib  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def point(offset, clean, bits=512, errors=0):
    return {"offset": offset, "errors": errors, "bits": bits, "sync_losses": 0, "clean": clean,
            "words_at_start": 0}


def raw_run(mode="hr", status=0, lo=10, hi=13, flags=0, t_return=30_100.0, points=None, centre_bits=512,
            ui=None):
    per_ui = fwlib.CODES_PER_UI[mode]
    if points is None:
        b = 64 * bringup.BITS_PER_WORD[mode]   # a point's basis in the mode (a clean point compares all of it)
        points = [] if mode == "fr" else [point(0, 1, b), point(1, 1, b + 8), point(2, 0, b, 9), point(-1, 0, b)]
    lo_ui, hi_ui = ui if ui is not None else (lo / per_ui, hi / per_ui)
    report = {"status": status, "margin_low_codes": lo, "margin_high_codes": hi, "margin_low_ui": lo_ui,
              "margin_high_ui": hi_ui, "centre": 0, "lock_words": 120, "words_total": 2000,
              "n_points": len(points), "points": points, "mode": fwlib.MODE_FIELD[mode], "mode_words": 8,
              "margin_flags": flags, "centre_bits": centre_bits,
              "margin_basis_bits": 0 if mode == "fr" else 64 * bringup.BITS_PER_WORD[mode]}
    return {"error": None, "status": status, "status_name": fwlib.STATUS_NAMES[status], "report": report,
            "t_release_ns": 100.0, "t_return_ns": t_return, "words": {"t_ns": [], "code": [], "state": []},
            "offset_writes": [{"t_ns": 200.0, "value": 0}], "prediction_misses": 1, "misses_in_reset": 1,
            "sim_words": 3000, "config": {"sweep_words": 64, "mode": fwlib.MODE_FIELD[mode]},
            "clock_check_ns": [10.0, 10.0], "loop_cfg": 0x101, "mode": mode,
            "exit_regs": {"ctrl": 0x0D, "irq_status": 0, "status": 0x26}}


HIGH = fwlib.GQ_MARGIN_HIGH_AT_LEAST
LOW = fwlib.GQ_MARGIN_LOW_AT_LEAST


def test_hr_margins_in_its_32_code_ui_and_the_open_side():
    f = bringup.run_figures(raw_run(lo=10, hi=13, flags=HIGH), "hr")
    assert f["lock_time_us"] == pytest.approx(30.0)
    assert f["margin_ui"] == pytest.approx(10 / 32)          # the smaller side, 32 codes a UI (not 16)
    assert f["margin_high_at_least"] == 1 and f["margin_low_at_least"] == 0
    assert f["margin_ui_at_least"] == 0                      # the smaller side was found: exact
    f = bringup.run_figures(raw_run(lo=14, hi=11, flags=HIGH), "hr")
    assert f["margin_ui"] == pytest.approx(11 / 32)
    assert f["margin_ui_at_least"] == 1                      # the smaller side is the open one: a bound
    f = bringup.run_figures(raw_run(lo=9, hi=9, flags=HIGH), "hr")
    assert f["margin_ui_at_least"] == 0                      # equal sides, one exact: exact
    # a report in QR's 16-code UI is refused in HR
    with pytest.raises(bringup.BringupError, match="32 codes a UI in HR"):
        bringup.run_figures(raw_run(lo=10, hi=13, ui=(10 / 16, 13 / 16)), "hr")


def test_fr_margins_not_measured():
    f = bringup.run_figures(raw_run("fr", lo=0, hi=0, flags=fwlib.GQ_MARGIN_NOT_MEASURED, centre_bits=256), "fr")
    assert f["margin_measured"] == 0 and "margin_ui" not in f and "margin_low_codes" not in f
    assert f["centre_bits"] == 256
    for bad in (dict(flags=0), dict(flags=fwlib.GQ_MARGIN_NOT_MEASURED, points=[point(0, 1)])):
        with pytest.raises(bringup.BringupError, match="not measured"):
            bringup.run_figures(raw_run("fr", **bad), "fr")
    with pytest.raises(bringup.BringupError, match="counted 0 bits"):
        bringup.run_figures(raw_run("fr", flags=fwlib.GQ_MARGIN_NOT_MEASURED, centre_bits=0), "fr")
    # and a measured mode that says it measured nothing
    with pytest.raises(bringup.BringupError, match="not measured"):
        bringup.run_figures(raw_run("hr", flags=fwlib.GQ_MARGIN_NOT_MEASURED), "hr")


def test_a_record_of_another_mode_or_garbled_flags_fails():
    with pytest.raises(bringup.BringupError, match="ran mode 'hr', not fr"):
        bringup.run_figures(raw_run("hr"), "fr")
    raw = raw_run("hr")
    raw["report"]["mode"] = 0                                # the firmware did not take the mode
    with pytest.raises(bringup.BringupError, match="reports 0"):
        bringup.run_figures(raw, "hr")
    raw = raw_run("qr", lo=4, hi=6, flags=HIGH)              # QR never reports 'at least'
    with pytest.raises(bringup.BringupError, match="QR's edges"):
        bringup.run_figures(raw, "qr")
    for flags in (8, "2", True):
        with pytest.raises(bringup.BringupError, match="margin_flags"):
            bringup.run_figures(raw_run("hr", flags=flags), "hr")
    with pytest.raises(bringup.BringupError, match="a mode is one of"):
        bringup.run_figures(raw_run("hr"), "xr")


def test_hr_summary_suffixed_and_the_worse_in_both_orders():
    slow = bringup.run_figures(raw_run(lo=12, hi=11, flags=HIGH, t_return=40_100.0), "hr")   # 40 us, 11 open
    fast = bringup.run_figures(raw_run(lo=11, hi=13, flags=HIGH, t_return=25_100.0), "hr")   # 25 us, 11 found
    for runs in ([(1000.0, slow), (-1000.0, fast)], [(-1000.0, fast), (1000.0, slow)]):
        s = dict(bringup.summary(runs, "hr"))
        assert s["lock_time_us_hr"] == pytest.approx(40.0)
        assert s["lock_time_p1000_us_hr"] == pytest.approx(40.0)
        assert s["lock_time_m1000_us_hr"] == pytest.approx(25.0)
        assert s["fw_margin_ui_hr"] == pytest.approx(11 / 32)
        assert s["fw_margin_ui_at_least_hr"] == 0            # one run's 11 is exact
        assert s["fw_margin_low_codes_hr"] == 11 and s["fw_margin_low_at_least_hr"] == 0
        assert s["fw_margin_high_codes_hr"] == 11 and s["fw_margin_high_at_least_hr"] == 1
        assert s["fw_margin_high_at_least_p1000_hr"] == 1 and s["fw_margin_low_at_least_m1000_hr"] == 0
        assert s["fw_status_p1000_hr"] == 0 and s["fw_mode_words_m1000_hr"] == 8
        assert s["sweep_bits_per_offset_hr"] == 64 * 8   # 8 checked bits a word in HR
        assert not [k for k in s if not k.endswith("_hr")]   # every HR figure carries the suffix
        assert "lock_time_us" not in s


def test_fr_summary_has_no_margin_figure():
    ok = bringup.run_figures(raw_run("fr", flags=fwlib.GQ_MARGIN_NOT_MEASURED, centre_bits=256), "fr")
    s = dict(bringup.summary([(1000.0, ok), (-1000.0, ok)], "fr"))
    assert s["fw_margin_measured_fr"] == 0
    assert not [k for k in s if "margin_ui" in k or "margin_low" in k]
    assert s["fw_centre_bits_p1000_fr"] == 256 and s["lock_time_us_fr"] == pytest.approx(30.0)
    bad = bringup.run_figures(raw_run("fr", status=13), "fr")
    for runs in ([(1000.0, ok), (-1000.0, bad)], [(-1000.0, bad), (1000.0, ok)]):
        with pytest.raises(bringup.BringupError, match="GQ_ERR_MODE_NOT_IN_EFFECT at -1000 ppm in FR"):
            bringup.summary(runs, "fr")


def test_qr_keeps_its_names():
    qr = bringup.run_figures(raw_run("qr", lo=4, hi=6), "qr")
    assert qr["margin_ui"] == pytest.approx(4 / 16)
    s = dict(bringup.summary([(1000.0, qr)], "qr"))
    assert "lock_time_us" in s and "fw_margin_ui" in s and "sweep_bits_per_offset" in s
    assert s["sweep_bits_per_offset"] == 1024
    assert not [k for k in s if k.endswith(("_hr", "_fr")) or "at_least" in k or "mode_words" in k]
    with pytest.raises(bringup.BringupError, match="a hr run among the qr runs"):
        bringup.summary([(1000.0, qr), (-1000.0, bringup.run_figures(raw_run("hr"), "hr"))], "qr")


def test_modes_and_tags():
    assert bringup.parse_modes("qr,hr,fr") == ["qr", "hr", "fr"]
    assert bringup.parse_modes("fr, qr") == ["fr", "qr"]
    for bad in ("qr,,hr", "", "qr,xr", "qr,qr", "QR", None):
        with pytest.raises(bringup.BringupError):
            bringup.parse_modes(bad)
    assert bringup.run_tag("qr", 1000.0) == "p1000"
    assert bringup.run_tag("hr", -1000.0) == "m1000_hr"
    assert bringup.run_tag("fr", 1000.0) == "p1000_fr"
    with pytest.raises(bringup.BringupError):
        bringup.suffix("xr")


def test_bad_mode_flags_fail_before_any_build(tmp_path, capsys):
    for flags in (["--mode", "xr"], ["--modes", "qr,xr"], ["--modes", "hr,hr"], ["--mode", "hr", "--modes", "qr"]):
        out = tmp_path / "_".join(flags).replace("-", "")
        assert bringup.main([str(PARAMS), "--out", str(out), *flags]) == 1
        assert "bringup:" in capsys.readouterr().err
        assert not (out / "fw").exists()


@pytest.mark.parametrize("jobs", [1, 2, 6])
def test_runs_in_order_whatever_the_jobs(monkeypatch, tmp_path, jobs):
    # each (mode, ppm) run gets its own folder and configuration; the records come back in the order of modes
    # then ppms, whatever --jobs
    seen = []

    def fake_simulate(runner, params_path, out, ppm, seed, lib, config, max_words, mode="qr"):
        seen.append((mode, ppm, config["mode"], bringup.run_tag(mode, ppm)))
        return {"mode": mode, "ppm": ppm, "config": config}

    monkeypatch.setattr(bringup, "simulate", fake_simulate)
    monkeypatch.setattr(bringup, "build_logic", lambda out, always=True: object())
    configs = {m: {"mode": fwlib.MODE_FIELD[m]} for m in ("qr", "hr", "fr")}
    raws = bringup.run_all(PARAMS, tmp_path, [1000.0, -1000.0], 1, "lib", configs, jobs, 10, ["fr", "qr", "hr"])
    assert [(r["mode"], r["ppm"]) for r in raws] == [("fr", 1000.0), ("fr", -1000.0), ("qr", 1000.0),
                                                     ("qr", -1000.0), ("hr", 1000.0), ("hr", -1000.0)]
    assert all(r["config"]["mode"] == fwlib.MODE_FIELD[r["mode"]] for r in raws)
    assert sorted(t for *_, t in seen) == sorted(["p1000_fr", "m1000_fr", "p1000", "m1000", "p1000_hr",
                                                  "m1000_hr"])
