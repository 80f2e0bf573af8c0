"""bench/bringup's figures from a run's record (known answers, the worst in both orders, the UI conversion,
a firmware error named), and its ctypes structures against the firmware's header."""
import ctypes
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "bringup"))

import bringup  # noqa: E402
import fwlib  # noqa: E402


def point(offset, clean, bits=1024, errors=0):
    return {"offset": offset, "errors": errors, "bits": bits, "sync_losses": 0, "clean": clean,
            "words_at_start": 0}


def raw_run(status=0, lo=4, hi=6, t_release=100.0, t_return=28_300.0, ui=None, centre=-1):
    pts = [point(-3, 0, 512, 7), point(-2, 1, 1040), point(-1, 1), point(0, 1), point(1, 0, 800, 3)]
    lo_ui, hi_ui = ui if ui is not None else (lo / 16, hi / 16)
    report = {"status": status, "margin_low_codes": lo, "margin_high_codes": hi, "margin_low_ui": lo_ui,
              "margin_high_ui": hi_ui, "centre": centre, "lock_words": 120, "words_total": 2928,
              "n_points": len(pts), "points": pts, "margin_basis_bits": 1024}
    return {"error": None, "status": status, "status_name": fwlib.STATUS_NAMES[status], "report": report,
            "t_release_ns": t_release, "t_return_ns": t_return, "words": {"t_ns": [], "code": [], "state": []},
            "offset_writes": [{"t_ns": 200.0, "value": 0}], "prediction_misses": 1, "misses_in_reset": 1,
            "sim_words": 3529, "config": {"sweep_words": 64}, "clock_check_ns": [10.0, 10.0],
            "loop_cfg": 0x101, "exit_regs": {"ctrl": 0x0D, "irq_status": 0, "status": 0x26}}


def test_ppm_tag():
    assert bringup.ppm_tag(1000.0) == "p1000"
    assert bringup.ppm_tag(-1000.0) == "m1000"
    assert bringup.ppm_tag(0.0) == "p0"
    assert bringup.ppm_tag(-12.5) == "m12_5"
    with pytest.raises(ValueError):
        bringup.ppm_tag(float("nan"))


def test_run_figures_known_answer():
    f = bringup.run_figures(raw_run(lo=4, hi=6, t_release=100.0, t_return=28_300.0))
    assert f["lock_time_us"] == pytest.approx(28.2)          # (28300 - 100) ns
    assert f["margin_low_codes"] == 4 and f["margin_high_codes"] == 6
    assert f["margin_ui"] == pytest.approx(0.25)             # the smaller side, 4 codes over 16
    assert f["centre_offset"] == -1
    assert f["sweep_offsets"] == 5 and f["clean_offsets"] == 3
    assert f["sweep_bits_min"] == 1024                       # the fewest at a clean offset (1040, 1024, 1024)
    f = bringup.run_figures(raw_run(lo=7, hi=3))
    assert f["margin_ui"] == pytest.approx(3 / 16)


def test_run_figures_rejects_a_wrong_ui_conversion_and_garbled_records():
    with pytest.raises(bringup.BringupError, match="16 codes a UI"):
        bringup.run_figures(raw_run(lo=4, hi=6, ui=(4 / 8, 6 / 8)))     # a UI of 8 codes
    raw = raw_run()
    del raw["t_return_ns"]
    with pytest.raises(bringup.BringupError, match="lacks t_return_ns"):
        bringup.run_figures(raw)
    raw = raw_run()
    raw["prediction_misses"] = 3
    with pytest.raises(bringup.BringupError, match="2 edges outside a reset"):
        bringup.run_figures(raw)
    raw = raw_run()
    raw["error"] = "ValueError: boom"
    with pytest.raises(bringup.BringupError, match="boom"):
        bringup.run_figures(raw)
    with pytest.raises(bringup.BringupError):
        bringup.run_figures([1, 2])
    with pytest.raises(bringup.BringupError, match="after the release"):
        bringup.run_figures(raw_run(t_release=500.0, t_return=400.0))
    # the tracking mode: GQ_OK with HOLDOFF off fails; no LOOP_CFG read fails; a garbled one fails
    for cfg, why in ((0x100, "HOLDOFF off"), (0, "HOLDOFF off"), ("0x101", "32-bit"), (-1, "32-bit")):
        raw = raw_run()
        raw["loop_cfg"] = cfg
        with pytest.raises(bringup.BringupError, match=why):
            bringup.run_figures(raw)
    raw = raw_run()
    del raw["loop_cfg"]
    with pytest.raises(bringup.BringupError, match="lacks loop_cfg"):
        bringup.run_figures(raw)
    f = bringup.run_figures(raw_run())
    assert f["engaged"] == 1 and f["released"] == 0
    ok = raw_run()
    ok["loop_cfg"] = 0x1
    assert bringup.run_figures(ok)["holdoff"] == 1 and bringup.run_figures(ok)["engaged"] == 0
    # released (bit 9) and engaged never both; FREQ in bits 31:16 is no flag
    ok["loop_cfg"] = 0xFF2D0201
    f = bringup.run_figures(ok)
    assert (f["holdoff"], f["engaged"], f["released"]) == (1, 0, 1)
    raw = raw_run()
    raw["loop_cfg"] = 0x301
    with pytest.raises(bringup.BringupError, match="both engaged and released"):
        bringup.run_figures(raw)


def test_run_figures_checks_the_exit_state_and_the_clean_bits():
    # GQ_OK leaves CTRL = 0x0D (LOOP_EN, STATS_OFF, CHK_OFF), IRQ_STATUS 0 and STATUS's IRQ (bit 7) low
    assert fwlib.GQ_CTRL_MISSION == 0x0D and fwlib.STATUS_NAMES[14] == "GQ_ERR_CONFIG"
    f = bringup.run_figures(raw_run())
    assert f["status"] == 0 and f["exit_ctrl"] == 0x0D and f["exit_irq_status"] == 0
    for regs, why in (({"ctrl": 0x01}, "CTRL 0x1"), ({"ctrl": 0x0F}, "CTRL 0xf"), ({"ctrl": 0x0C}, "CTRL 0xc"),
                      ({"irq_status": 0x1}, "IRQ_STATUS 0x1"), ({"irq_status": 0x8}, "IRQ_STATUS 0x8"),
                      ({"status": 0xA6}, "STATUS 0xa6"), ({"ctrl": None}, "three words"),
                      ({"irq_status": True}, "three words")):
        raw = raw_run()
        raw["exit_regs"] = dict(raw["exit_regs"], **regs)
        with pytest.raises(bringup.BringupError, match=why):
            bringup.run_figures(raw)
    raw = raw_run()
    del raw["exit_regs"]
    with pytest.raises(bringup.BringupError, match="lacks exit_regs"):
        bringup.run_figures(raw)
    # a firmware error is judged by its status, whatever the registers
    bad = raw_run(status=7)
    bad["exit_regs"] = {"ctrl": 0x01, "irq_status": 0x9, "status": 0xA1}
    assert bringup.run_figures(bad)["status_name"] == "GQ_ERR_LOCK_LOST"
    # a clean point with one word fewer than the basis (1,008 of 1,024 bits) is not this firmware's; 1,024 is
    raw = raw_run()
    raw["report"]["points"][1]["bits"] = 1008
    with pytest.raises(bringup.BringupError, match=r"clean points \[-2\] compared fewer bits than the basis 1024"):
        bringup.run_figures(raw)
    raw["report"]["points"][1]["bits"] = 1024
    assert bringup.run_figures(raw)["sweep_bits_min"] == 1024
    raw["report"]["points"][4]["bits"] = 16      # an unclean point may count any bits
    assert bringup.run_figures(raw)["clean_offsets"] == 3


def test_summary_takes_the_worse_in_both_orders():
    slow = bringup.run_figures(raw_run(lo=5, hi=3, t_release=0.0, t_return=40_000.0))   # 40 us, 3 codes
    fast = bringup.run_figures(raw_run(lo=2, hi=6, t_release=0.0, t_return=25_000.0))   # 25 us, 2 codes
    for runs in ([(1000.0, slow), (-1000.0, fast)], [(-1000.0, fast), (1000.0, slow)]):
        s = dict(bringup.summary(runs))
        assert s["lock_time_us"] == pytest.approx(40.0)
        assert s["lock_time_p1000_us"] == pytest.approx(40.0)
        assert s["lock_time_m1000_us"] == pytest.approx(25.0)
        assert s["fw_margin_low_codes"] == 2 and s["fw_margin_high_codes"] == 3
        assert s["fw_margin_ui"] == pytest.approx(2 / 16)
        assert s["fw_margin_ui_p1000"] == pytest.approx(3 / 16)
        assert s["fw_margin_ui_m1000"] == pytest.approx(2 / 16)
        assert s["fw_status_p1000"] == 0 and s["fw_status_m1000"] == 0
        assert s["sweep_words"] == 64 and s["sweep_bits_per_offset"] == 1024


def test_a_firmware_error_fails_the_summary_by_name():
    ok = bringup.run_figures(raw_run())
    bad = bringup.run_figures(raw_run(status=7))
    assert bad["status_name"] == "GQ_ERR_LOCK_LOST" and "lock_time_us" not in bad
    for runs in ([(1000.0, ok), (-1000.0, bad)], [(-1000.0, bad), (1000.0, ok)]):
        with pytest.raises(bringup.BringupError, match="GQ_ERR_LOCK_LOST at -1000 ppm"):
            bringup.summary(runs)
    with pytest.raises(bringup.BringupError):
        bringup.summary([])


def test_missing_or_garbled_params_fail(tmp_path, capsys):
    assert bringup.main([str(tmp_path / "nothing.json"), "--out", str(tmp_path / "a")]) == 1
    assert "nothing.json" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    assert bringup.main([str(garbled), "--out", str(tmp_path / "b")]) == 1
    assert "bringup:" in capsys.readouterr().err
    assert not (tmp_path / "b" / "bringup.json").exists()


LAYOUT_C = r"""
#include <stdio.h>
#include <stddef.h>
#include "giquart_fw.h"
#define F(T, f) printf(#T "." #f " %zu\n", offsetof(T, f))
int main(void) {
    printf("gq_bus %zu\ngq_config %zu\ngq_point %zu\ngq_report %zu\n", sizeof(gq_bus), sizeof(gq_config),
           sizeof(gq_point), sizeof(gq_report));
    F(gq_bus, read); F(gq_bus, write); F(gq_bus, wait); F(gq_bus, reset); F(gq_bus, ctx);
    F(gq_config, start_code); F(gq_config, sweep_words);
    F(gq_point, offset); F(gq_point, words_at_start); F(gq_point, engaged); F(gq_point, released);
    F(gq_point, freq); F(gq_point, counts);
    F(gq_report, status); F(gq_report, n_points); F(gq_report, points); F(gq_report, clean_low);
    F(gq_report, centre); F(gq_report, margin_high_codes); F(gq_report, margin_low_ui);
    F(gq_report, margin_high_ui); F(gq_report, centre_errors); F(gq_report, words_total);
    F(gq_report, margin_flags); F(gq_report, margin_basis_bits); F(gq_report, centre_engaged);
    F(gq_report, centre_released); F(gq_report, centre_freq); F(gq_report, zero_checks); F(gq_report, zero_check);
    return 0;
}
"""


def test_structures_match_the_header(tmp_path):
    # a check that can't run fails: no C compiler is a failure, not a skip
    assert shutil.which("cc"), "no C compiler (cc) on PATH: the header's layout can't be checked"
    src = tmp_path / "layout.c"
    src.write_text(LAYOUT_C)
    exe = tmp_path / "layout"
    subprocess.run(["cc", "-I", str(ROOT / "fw" / "include"), str(src), "-o", str(exe)], check=True)
    lines = subprocess.run([str(exe)], check=True, capture_output=True, text=True).stdout.split("\n")
    c = dict(line.split() for line in lines if line)
    py = {"gq_bus": fwlib.Bus, "gq_config": fwlib.Config, "gq_point": fwlib.Point, "gq_report": fwlib.Report}
    for name, struct in py.items():
        assert int(c[name]) == ctypes.sizeof(struct), name
    checked = 0
    for key, value in c.items():
        if "." in key:
            sname, field = key.split(".")
            assert getattr(py[sname], field).offset == int(value), key
            checked += 1
    assert checked == 30
    assert fwlib.CONFIG_FIELDS == tuple(n for n, _ in fwlib.Config._fields_)
    # the point's and the report's tail by name and order, as the header has them
    assert fwlib.POINT_FIELDS == ["offset", "errors", "bits", "sync_losses", "clean", "words_at_start", "engaged",
                                  "released", "freq", "counts"]
    names = [n for n, _ in fwlib.Report._fields_]
    assert names[names.index("margin_basis_bits"):] == ["margin_basis_bits", "centre_engaged", "centre_released",
                                                        "centre_freq", "zero_checks", "zero_check"]
    assert c["gq_point"] == "40" and int(c["gq_point.freq"]) == 32 and int(c["gq_point.released"]) == 28


def test_a_library_that_does_not_load_fails(tmp_path, capsys):
    bad = tmp_path / "libgiquart_fw.so"
    bad.write_text("not a library\n")
    assert bringup.main([str(ROOT / "tests" / "cases" / "model_params_tt.json"), "--out", str(tmp_path / "a"),
                         "--fw-lib", str(bad)]) == 1
    assert "OSError" in capsys.readouterr().err
    assert bringup.main([str(ROOT / "tests" / "cases" / "model_params_tt.json"), "--out", str(tmp_path / "b"),
                         "--fw-lib", str(tmp_path / "none.so")]) == 1
    assert "no firmware library" in capsys.readouterr().err


def test_margin_basis_labels_the_margin_with_its_bits():
    # 0 errors in 1,024 bits bounds the rate below -ln(0.05) / 1024 = 2.93e-3 at 95 % confidence (the rule of
    # three), 512 (HR's 64 words) below 5.85e-3, 256 below 1.17e-2: never 1e-12
    assert bringup.margin_basis(1024) == ("0 errors in 1024 bits a point (an error rate below 2.93e-03 at 95 % "
                                          "confidence, not 1e-12)")
    assert bringup.margin_basis(512) == ("0 errors in 512 bits a point (an error rate below 5.85e-03 at 95 % "
                                         "confidence, not 1e-12)")
    assert "below 1.17e-02 at 95 %" in bringup.margin_basis(256)
    assert " = " not in bringup.margin_basis(256)       # the 'name = number' readers pass over the label
    for bad in (0, -1024, True, "1024", None, 1024.0):
        with pytest.raises(bringup.BringupError):
            bringup.margin_basis(bad)
    # the label under each margin figure takes its own mode's bits (the two modes' unequal, in both orders)
    for qr, hr in ((1024, 512), (512, 1024)):
        figs = {"sweep_bits_per_offset": qr, "sweep_bits_per_offset_hr": hr}
        assert bringup.margin_label("fw_margin_ui", figs) == f"# fw_margin_ui: margin_basis {bringup.margin_basis(qr)}"
        assert f"in {qr} bits" in bringup.margin_label("fw_margin_ui_m1000", figs)
        assert f"in {hr} bits" in bringup.margin_label("fw_margin_ui_hr", figs)
        assert f"in {hr} bits" in bringup.margin_label("fw_margin_ui_p1000_hr", figs)
    figs = {"sweep_bits_per_offset": 1024}
    for other in ("fw_margin_ui_at_least_hr", "fw_margin_low_codes", "lock_time_us", "sweep_bits_per_offset"):
        assert bringup.margin_label(other, figs) is None
    with pytest.raises(bringup.BringupError, match="sweep_bits_per_offset_hr"):
        bringup.margin_label("fw_margin_ui_hr", figs)


def test_run_figures_checks_the_margin_basis():
    assert bringup.run_figures(raw_run())["margin_basis_bits"] == 1024
    for bad in (512, 2048, None, "1024", True):
        raw = raw_run()
        raw["report"]["margin_basis_bits"] = bad
        with pytest.raises(bringup.BringupError, match="margin_basis_bits"):
            bringup.run_figures(raw)
    raw = raw_run()
    del raw["report"]["margin_basis_bits"]
    with pytest.raises(bringup.BringupError, match="margin_basis_bits"):
        bringup.run_figures(raw)
    # two runs whose bases differ cannot share one label
    a = bringup.run_figures(raw_run())
    b = dict(a, margin_basis_bits=512)
    for runs in ([(1000.0, a), (-1000.0, b)], [(-1000.0, b), (1000.0, a)]):
        with pytest.raises(bringup.BringupError, match="margin bases"):
            bringup.summary(runs)


def test_the_rerun_case_needs_a_stuck_first_call():
    raw = raw_run()
    raw["case"] = "rerun_after_stuck"
    raw["first"] = {"status": 4, "status_name": "GQ_ERR_STUCK_LANE"}
    f = bringup.run_figures(raw)
    assert f["first_status"] == 4
    s = dict(bringup.summary([(1000.0, f), (-1000.0, bringup.run_figures(raw))]))
    assert s["fw_first_status_p1000"] == 4 and s["fw_first_status_m1000"] == 4
    assert "fw_first_status_p1000" not in dict(bringup.summary([(1000.0, bringup.run_figures(raw_run()))]))
    for first in ({"status": 0}, {"status": 7}, None, "GQ_ERR_STUCK_LANE", {}):
        raw["first"] = first
        with pytest.raises(bringup.BringupError, match="first call"):
            bringup.run_figures(raw)
    raw = raw_run()
    raw["case"] = "rerun"
    with pytest.raises(bringup.BringupError, match="case"):
        bringup.run_figures(raw)


def test_report_dict_holds_each_points_tracking_mode():
    rep = fwlib.Report()
    rep.n_points = 2
    rep.points[0].offset, rep.points[0].engaged, rep.points[0].released, rep.points[0].freq = 0, 1, 0, 262
    rep.points[1].offset, rep.points[1].engaged, rep.points[1].released, rep.points[1].freq = -3, 0, 1, -211
    rep.points[2].engaged = 1                                 # beyond n_points: not given
    rep.zero_checks = 2
    rep.zero_check.clean, rep.zero_check.engaged, rep.zero_check.freq = 1, 1, -300
    rep.margin_basis_bits, rep.centre_engaged, rep.centre_released, rep.centre_freq = 1024, 0, 1, 137
    d = fwlib.report_dict(rep)
    assert [(p["offset"], p["engaged"], p["released"], p["freq"]) for p in d["points"]] == \
        [(0, 1, 0, 262), (-3, 0, 1, -211)]
    assert d["zero_checks"] == 2
    assert d["zero_check"] == {"offset": 0, "errors": 0, "bits": 0, "sync_losses": 0, "clean": 1,
                               "words_at_start": 0, "engaged": 1, "released": 0, "freq": -300, "counts": 0}
    assert d["margin_basis_bits"] == 1024 and d["centre_engaged"] == 0 and d["centre_released"] == 1
    assert d["centre_freq"] == 137
    assert "net" not in d["zero_check"] and "centre_net" not in d
    import json
    assert json.loads(json.dumps(d)) == d                     # the bench's JSON takes it as it is
