"""The named checks of giquart's logic bench, case by case (bench/logic/test_logic.py records them).

The driver (run_logic.py) counts every check listed here that was not recorded as a pass, so a case that
crashes, or a check that cannot run, is a failure, never a skip.
"""
import re
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
LOCK_LABELS = ("c0", "c16", "c32", "c48", "half_ui")
CROSSING_OFFSETS = (-8, 8)     # data offsets that put the data samplers on the crossings (half a UI)


def offset_range(rtl=ROOT / "rtl"):
    """(OFFSET_MIN, OFFSET_MAX), the data offset range that rtl/giquart_logic.sv sets (each parameter stated
    once there, with the same defaults in rtl/reg_block.sv); ValueError otherwise or where the range does not
    hold 0 or leaves -32..31."""
    found = []
    for name in ("giquart_logic.sv", "reg_block.sv"):
        text = (Path(rtl) / name).read_text()
        pair = []
        for par in ("OFFSET_MIN", "OFFSET_MAX"):
            hits = re.findall(rf"parameter\s+int\s+{par}\s*=\s*(-?[0-9]+)", text)
            if len(hits) != 1:
                raise ValueError(f"rtl/{name} states 'parameter int {par} = N' {len(hits)} times, not once")
            pair.append(int(hits[0]))
        found.append(tuple(pair))
    if found[0] != found[1]:
        raise ValueError(f"offset range {found[0]} in giquart_logic.sv but {found[1]} in reg_block.sv")
    lo, hi = found[0]
    if not -32 <= lo <= 0 <= hi <= 31:
        raise ValueError(f"offset range {lo}..{hi} must hold 0 and lie in -32..31")
    return lo, hi


OFFSET_MIN, OFFSET_MAX = offset_range()
# the offset case puts the data samplers on a crossing where the range reaches one (errors expected there);
# where it does not, it checks that a write of the crossing's offset is held at the end of the range
CROSSING = next((o for o in CROSSING_OFFSETS if OFFSET_MIN <= o <= OFFSET_MAX), None)
CROSSING_CHECK = "offset_crossing_errors" if CROSSING is not None else "offset_crossing_clamped"
TRACK_LABELS = ("p1000", "m1000", "p3500", "m3500")
BEYOND_LABELS = ("p5000", "m5000")

CASES = {
    "registers": ["reset_codes", "id", "reset_values", "readback", "offset_clamp", "read_only",
                  "pulses_read_zero", "code_force", "unmapped_zero", "irq_enable_masks", "controls_as_given"],
    "lock_start_codes": [f"{kind}_{label}" for label in LOCK_LABELS for kind in ("lock", "centred", "centred4")]
                        + ["controls_as_given"],
    **{f"track_{p}": [f"{p}_locked", f"{p}_rate", f"{p}_errors", f"{p}_phase", f"{p}_data_port",
                      "controls_as_given"] for p in TRACK_LABELS},
    **{f"beyond_{p}": [f"{p}_rate_short", f"{p}_errors_seen", "controls_as_given"] for p in BEYOND_LABELS},
    "offset": ["offset_moves_data_rotators", "offset_register_codes", "offset_centre_clean",
               CROSSING_CHECK, "offset_recovers", "offset_data_port", "controls_as_given"],
    "offset_sweep": ["sweep_spec_data", "sweep_track_data", "sweep_locked", "controls_as_given"],
    "planted_errors": ["planted_baseline_clean", "planted_count_exact", "planted_sync_kept", "controls_as_given"],
    "counts_off": ["off_reads_back", "off_counts_held", "off_checker_out_of_sync", "off_loop_tracks",
                   "off_data_flows", "on_again_clean", "controls_as_given"],
    "trajectory": ["trajectory_codes_equal", "trajectory_latency_distinguished", "controls_as_given"],
    "stuck_lane": ["stuck_flag", "stuck_not_locked", "stuck_irq", "stuck_timing", "controls_as_given"],
    "lock_timeout": ["lock_timeout_flag", "lock_timeout_irq", "irq_clear", "controls_as_given"],
    "no_false_lock": ["off_crossing_not_locked", "controls_as_given"],
}

# The order of change of the rotator controls (bench/logic/order.py, recorded by test_logic.controls_check):
# every case of test_logic checks it on its whole record
ORDER_CHECK = "controls_in_order"
for _checks in CASES.values():
    _checks.append(ORDER_CHECK)

# The tracking mode (LOOP_CFG.HOLDOFF, rtl/loop_track.sv), bench/logic/test_holdoff.py: its own cases
HOLDOFF_TRACK_LABELS = ("p1000", "m1000", "p2000", "m2000", "p3000", "m3000")
HOLDOFF_SJ_LABELS = ("0p5mhz", "10mhz")
HOLDOFF_CASES = {
    "holdoff_trajectory": ["holdoff_reset_off", "holdoff_codes_equal", "holdoff_state_equal",
                           "holdoff_acts_in_track", "holdoff_register_reads", "holdoff_freq_off_reads_0",
                           "holdoff_others_differ", "controls_as_given"],
    **{f"holdoff_track_{p}": [f"{p}_locked", f"{p}_rate", f"{p}_errors", f"{p}_phase", f"{p}_mode",
                              f"{p}_data_port", "controls_as_given"] for p in HOLDOFF_TRACK_LABELS},
    "holdoff_ramp": ["ramp_locked", "ramp_errors", "ramp_phase", "ramp_mode", "ramp_rate", "controls_as_given"],
    **{f"holdoff_sj_{j}": [f"sj_{j}_locked", f"sj_{j}_errors", f"sj_{j}_codes_equal", "controls_as_given"]
       for j in HOLDOFF_SJ_LABELS},
}
for _checks in HOLDOFF_CASES.values():
    _checks.append(ORDER_CHECK)
CASES.update(HOLDOFF_CASES)
TEST_MODULES = ["test_logic", "test_holdoff"]   # the cocotb modules of bench logic, in order

# Every load ramps one code a word, and every octant boundary keeps the order: bench/logic/test_loads.py
LOAD_CASES = {
    "loads": ["ramp_force_up", "ramp_force_down", "ramp_force_tie", "ramp_start_code", "ramp_seq_restart",
              "ramp_offset", "ramp_offset_with_code", "boundaries_all_crossed", "controls_as_given", ORDER_CHECK],
    "offset_against_slew": ["offset_ramp_arrives", "controls_as_given", ORDER_CHECK],
}
CASES.update(LOAD_CASES)
TEST_MODULES.append("test_loads")

# The data-rate modes (MODE; HR and FR around the lane model of each, and the change of mode):
# bench/logic/test_modes.py
MODE_LOCK_LABELS = ("c0", "c24", "half_ui")
MODE_CASES = {}
for _m in ("hr", "fr"):
    MODE_CASES[f"{_m}_lock"] = ([f"{kind}_{label}" for label in MODE_LOCK_LABELS for kind in ("lock", "centred")]
                                + ["planted_count_exact", "planted_sync_kept"])
    for _p in ("p1000", "m1000"):
        MODE_CASES[f"{_m}_track_{_p}"] = [f"{_p}_locked", f"{_p}_rate", f"{_p}_errors", f"{_p}_phase",
                                          f"{_p}_data_port"]
    MODE_CASES[f"{_m}_track_p1000"] += ["trajectory_codes_equal", "trajectory_distinguished"]
    MODE_CASES[f"{_m}_stuck"] = ["stuck_flag", "stuck_timing"]
    # the tracking mode (LOOP_CFG.HOLDOFF) in the mode, and a change of mode while it tracks
    for _p in ("p1000", "m1000"):
        MODE_CASES[f"{_m}_holdoff_{_p}"] = [f"{_p}_locked", f"{_p}_rate", f"{_p}_errors", f"{_p}_phase",
                                            f"{_p}_data_port", "holdoff_codes_equal", "holdoff_others_differ"]
    MODE_CASES[f"{_m}_holdoff_change"] = ["change_lock_falls", "change_reacquires", "change_tracks_after"]
MODE_CASES["mode_change"] = ["mode_reset", "mode_pending_reads", "mode_change_ramps", "mode_change_data_flagged"]
for _checks in MODE_CASES.values():
    _checks += ["controls_as_given", ORDER_CHECK]
CASES.update(MODE_CASES)
TEST_MODULES.append("test_modes")

# The long runs (not in CI: make logic-long, bench/logic/run_long.py; bench/logic/test_long.py): the tracking
# mode in every mode at +-1000 ppm for 40,000 words after lock, each case its own process. Not in CASES.
LONG_CASES = {f"long_{_m}_{_p}": [f"long_{_m}_{_p}_{_c}" for _c in ("locked", "errors", "phase", "rate",
                                                                     "codes_equal")]
              + ["controls_as_given", ORDER_CHECK]
              for _m in ("qr", "hr", "fr") for _p in ("p1000", "m1000")}
LONG_MODULE = "test_long"

# Checks that failed when first run and stay in as listed misses: they are run and printed every time, and
# counted in `listed_misses`, not in `failures`. None now: the five centred4_* checks (largest |E0| over the 64
# words after lock at most 4.0 codes; the loop's dither reached 4.01 at tt on the case file of 2026-12-19,
# docs/failures/logic-bench-centred-limit.md) pass on the case file made from the tt model bench of the
# clean-clone CI run of d3cb5f4 (2.98 to 2.99 codes, logic bench build/co/logic_m, 2026-12-22), so they gate
# like every other check.
LISTED_MISSES = {}


def expected():
    """Every (case, check) pair the bench must pass."""
    return [(case, check) for case, checks in CASES.items() for check in checks]
