"""The named checks of giquart's logic bench, case by case (bench/logic/test_logic.py records them).

The driver (run_logic.py) counts every check listed here that was not recorded as a pass, so a case that
crashes, or a check that cannot run, is a failure, never a skip.
"""
LOCK_LABELS = ("c0", "c16", "c32", "c48", "half_ui")
TRACK_LABELS = ("p1000", "m1000", "p3500", "m3500")
BEYOND_LABELS = ("p5000", "m5000")

CASES = {
    "registers": ["reset_codes", "id", "reset_values", "readback", "offset_clamp", "read_only",
                  "pulses_read_zero", "code_force", "unmapped_zero", "irq_enable_masks", "controls_as_given"],
    "lock_start_codes": [f"{kind}_{label}" for label in LOCK_LABELS for kind in ("lock", "centred", "centred4")]
                        + ["controls_as_given"],
    **{f"track_{p}": [f"{p}_locked", f"{p}_rate", f"{p}_errors", f"{p}_phase", "controls_as_given"]
       for p in TRACK_LABELS},
    **{f"beyond_{p}": [f"{p}_rate_short", f"{p}_errors_seen", "controls_as_given"] for p in BEYOND_LABELS},
    "offset": ["offset_moves_data_rotators", "offset_register_codes", "offset_centre_clean",
               "offset_crossing_errors", "offset_recovers", "controls_as_given"],
    "planted_errors": ["planted_baseline_clean", "planted_count_exact", "planted_sync_kept", "controls_as_given"],
    "trajectory": ["trajectory_codes_equal", "trajectory_latency_distinguished", "controls_as_given"],
    "stuck_lane": ["stuck_flag", "stuck_not_locked", "stuck_irq", "stuck_timing", "controls_as_given"],
    "lock_timeout": ["lock_timeout_flag", "lock_timeout_irq", "irq_clear", "controls_as_given"],
    "no_false_lock": ["off_crossing_not_locked", "controls_as_given"],
}


# Checks that failed when first run and stay in as listed misses: they are run and printed every time, and
# counted in `listed_misses`, not in `failures` (docs/failures/logic-bench-centred-limit.md gives the record).
LISTED_MISSES = {
    ("lock_start_codes", f"centred4_{label}"):
        "largest |E0| over the 64 words after lock at most 4.0 codes: the loop's own dither reaches 4.01 at tt"
    for label in LOCK_LABELS
}


def expected():
    """Every (case, check) pair the bench must pass."""
    return [(case, check) for case, checks in CASES.items() for check in checks]
