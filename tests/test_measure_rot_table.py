"""The model's rotator table measurement (bench/measure/rot_table.py) on synthetic runs of its schedule."""

import numpy as np
import pytest

from measure import rot_table as TB
from measure import rotator as R
from test_measure_rotator import _trap, clock, words_for

VDD = 1.8
T = R.PERIOD
REF0 = 1.075e-9


def table_words():
    """The deck's words: code 0, then up through the wrap, boundaries in two words (cells first), 4 ns apart
    plus one code's 31.25 ps after a word that moved the phase, 10 ns after a boundary's second word; the
    first at 20.225 ns."""
    states, times, when = [(0, 0)], [], 20.225e-9
    for i in range(64):
        new = (i + 1) % 64
        if new % 8 == 0:
            states.append((i, new))
            times.append(when)
            when += 4e-9 + R.LSB
            states.append((new, new))
            times.append(when)
            when += 10e-9
        else:
            states.append((new, new))
            times.append(when)
            when += 4e-9 + R.LSB
    return states, np.array(times), when + 0.6e-9


def table_run(delay=0.59e-9, bow=6e-12, start_off=0.0, early=0.0, kick=None, states=None, tail=0.0):
    """A run with CK at delay + u*LSB + bow*sin(2 pi u/8) (u the code counted along the sweep), CKB half a
    period later; edges within 2 ns after a word moved by `early` (the settling the window leaves out);
    code 0's edges before the first word moved by start_off; kick = (word, signal, seconds) moves the first
    edge after that word; tail moves the edges from 2 to 6 ns after a boundary's second word (the selector's
    kick settling)."""
    default_states, changes, t_end = table_words()
    states = default_states if states is None else states
    t = np.arange(0, t_end, 5e-12)
    ph0 = np.interp(t, *_trap(REF0, VDD - 0.4, VDD, 150e-12, t_end))
    phase = [R.WORDS[R.word_bits(a, b)][0] for a, b in default_states]
    unwrapped = [0]
    for p, q in zip(phase[:-1], phase[1:]):
        unwrapped.append(unwrapped[-1] + ((q - p + 32) % 64 - 32))
    bounds = np.concatenate([[0], changes + 50e-12, [t_end]])     # the first pin through VDD/2
    rises = {"ck": [], "ckb": []}
    for d, u in enumerate(unwrapped):
        for name, extra in (("ck", 0.0), ("ckb", T / 2)):
            # the edges of the code in force, inside its dwell
            first = REF0 + delay + extra + u * R.LSB + bow * np.sin(2 * np.pi * u / 8)
            x = first + T * np.arange(np.ceil((bounds[d] - first) / T), np.ceil((bounds[d + 1] - first) / T))
            if d == 0:
                x = x + start_off
            else:
                x = x + np.where(x - bounds[d] < TB.SETTLE, early, 0.0)
                if not R.WORDS[R.word_bits(*default_states[d - 1])][1]:
                    x = x + np.where((x - bounds[d] >= TB.SETTLE) & (x - bounds[d] < TB.SETTLE_SECOND), tail, 0.0)
            rises[name] += list(x)
    if kick is not None:
        word, name, dt = kick
        r = np.sort(rises[name])
        r[int(np.searchsorted(r, changes[word]))] += dt
        rises[name] = list(r)
    vec = {"ck": clock(t, np.sort(rises["ck"])), "ckb": clock(t, np.sort(rises["ckb"])), "ph0": ph0,
           "ph4": 2 * VDD - 0.4 - ph0, "vdd_current": np.full(t.size, -2.5e-3)}
    vec.update(words_for(t, changes, states))
    return t, vec


def test_known_table_and_figures():
    t, vec = table_run(early=-3e-12)          # the first edges after a step 3 ps short of the new code
    figures, table, rows, events = TB.measure(t, vec, VDD)
    c = np.arange(64)
    bow = 6e-12 * np.sin(2 * np.pi * c / 8)
    assert np.allclose(table["ck"], 0.59e-9 + c * R.LSB + bow, atol=0.05e-12)
    assert np.allclose(table["ckb"], 1.59e-9 + c * R.LSB + bow, atol=0.05e-12)
    assert events == [] and figures["code_step_glitches"] == 0
    assert figures["inl_deg"] == pytest.approx(float(R.deg(6e-12)), abs=0.01)          # 1.08 degrees
    steps = np.diff(np.append(bow, bow[0]))
    assert figures["dnl_deg"] == pytest.approx(float(R.deg(np.max(np.abs(steps)))), abs=0.01)
    assert figures["delay_c0_ps"] == pytest.approx(590, abs=0.05)
    assert figures["c0_repeat_ps"] == pytest.approx(0, abs=0.05)
    assert figures["idd_rotator_ma"] == pytest.approx(2.5, rel=1e-6)
    assert figures["code_changes"] == 64 and figures["control_words"] == 72
    assert figures["boundary_two_word"] == 8
    assert table["ph0"] == pytest.approx(REF0, abs=1e-13)
    assert len(rows) == 72
    # the edges short of the new code are no excursion: they lie between the old and the new code
    assert figures["step_excursion_ps"] == pytest.approx(0, abs=0.02)
    # 3 ps beyond it (an overshoot), they are; the table keeps its settled values either way
    figures, table, *_ = TB.measure(*table_run(early=3e-12), VDD)
    assert figures["step_excursion_ps"] == pytest.approx(3, abs=0.02)
    assert np.allclose(table["ck"], 0.59e-9 + c * R.LSB + bow, atol=0.05e-12)


def test_the_selectors_kick_settles_before_the_boundary_code_counts():
    # edges 2 to 6 ns after a boundary's second word 4 ps off: left out, and no excursion beyond the
    # step's range (they are 4 ps short of the new code, going up)
    t, vec = table_run(tail=-4e-12)
    figures, table, *_ = TB.measure(t, vec, VDD)
    c = np.arange(64)
    assert np.allclose(table["ck"], 0.59e-9 + c * R.LSB + 6e-12 * np.sin(2 * np.pi * c / 8), atol=0.05e-12)
    assert figures["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)


def test_code_0_before_the_first_word_only_checks_the_start():
    t, vec = table_run(start_off=3e-12)
    figures, table, *_ = TB.measure(t, vec, VDD)
    assert figures["c0_repeat_ps"] == pytest.approx(-3, abs=0.05)    # the end's code 0 less the start's
    assert table["ck"][0] == pytest.approx(0.59e-9, abs=0.05e-12)


@pytest.mark.parametrize("signal", ["ck", "ckb"])
def test_a_boundary_excursion_is_measured(signal):
    states, *_ = table_words()
    j = next(j for j in range(len(states) - 1) if states[j] == (23, 23) and states[j + 1] == (23, 24))
    t, vec = table_run(bow=0.0, kick=(j, signal, 15e-12))      # the first edge at code 24 moved 15 ps on
    figures, *_ = TB.measure(t, vec, VDD)
    assert figures["boundary_excursion_23_24_ps"] == pytest.approx(15, abs=0.1)
    assert figures[f"boundary_excursion_{signal}_ps"] == pytest.approx(15, abs=0.1)
    assert figures["boundary_excursion_ps"] == pytest.approx(15, abs=0.1)
    assert figures["boundary_excursion_7_8_ps"] == pytest.approx(0, abs=0.02)


def test_a_word_order_other_than_the_decks_fails():
    states, *_ = table_words()
    swapped = list(states)
    j = swapped.index((7, 8))
    swapped[j] = (8, 7)                     # the selector first going up: code 9 for a word
    t, vec = table_run(states=swapped)
    with pytest.raises(R.MeasureError):
        TB.measure(t, vec, VDD)
    one_word = [s for s in states if s != (7, 8)]
    with pytest.raises(R.MeasureError):
        R.parse_steps([R.WORDS[R.word_bits(a, b)] for a, b in one_word])


def example_table():
    c = np.arange(64)
    return {"period": T, "delay_c0": 0.59e-9, "ph0": REF0, "idd": 2.5e-3,
            "ck": 0.59e-9 + c * R.LSB, "ckb": 1.59e-9 + c * R.LSB}


def test_table_file_round_trip(tmp_path):
    path = tmp_path / "rot_table.csv"
    TB.write_table(path, example_table())
    got = TB.read_table(path)
    assert got["period"] == T and got["idd"] == pytest.approx(2.5e-3, rel=1e-9)
    assert got["ph0"] == pytest.approx(REF0, rel=1e-9)
    assert np.allclose(got["ck"], example_table()["ck"], rtol=1e-9, atol=0)
    assert np.allclose(got["ckb"], example_table()["ckb"], rtol=1e-9, atol=0)


def test_table_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(R.MeasureError):
        TB.read_table(tmp_path / "none.csv")
    path = tmp_path / "t.csv"
    TB.write_table(path, example_table())
    lines = path.read_text().splitlines()
    for broken in (lines[:-1],                                          # a row missing
                   lines[:-1] + [lines[-1].replace("e-", "x-")],        # a value that does not parse
                   lines[:-1] + [lines[-2]],                            # a row twice
                   lines + ["64,1e-9,2e-9"],                            # a code out of range
                   [x for x in lines if not x.startswith("# ph0_s")],   # no PH0 crossing
                   [x.replace("ckb_rise_s", "ckb") for x in lines]):    # another header
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(R.MeasureError):
            TB.read_table(path)


def test_main_writes_the_table_and_fails_without_its_inputs(tmp_path, capsys):
    from measure import rawfile
    t, vec = table_run()
    raw = {f"v({k})": v for k, v in vec.items() if k != "vdd_current"}
    raw["i(vdd)"] = vec["vdd_current"]
    rawfile.write_raw(tmp_path / "rot_table.raw", t, raw)
    assert TB.main([str(tmp_path / "rot_table.raw"), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "inl_deg = " in out and "boundary_excursion_ps = " in out and "idd_rotator_ma = 2.5" in out
    assert TB.read_table(tmp_path / "rot_table.csv")["delay_c0"] == pytest.approx(0.59e-9, abs=0.05e-12)
    del raw["i(vdd)"]
    rawfile.write_raw(tmp_path / "rot_table.raw", t, raw)
    assert TB.main([str(tmp_path / "rot_table.raw"), "--vdd", str(VDD)]) == 1
    assert TB.main([str(tmp_path / "none.raw"), "--vdd", str(VDD)]) == 1


def test_build_params_takes_the_table_and_fails_without_it(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))
    import build_params as bp
    TB.write_table(tmp_path / "rot_table.csv", example_table())
    (tmp_path / "measure.log").write_text("inl_deg = 1.25\ndnl_deg = 0.5\nboundary_excursion_ps = 4.5\n"
                                          "code_step_glitches = 0\n")
    values, extra = bp.rotator(tmp_path)
    assert values["rot_ck_s"] == pytest.approx(list(example_table()["ck"]), rel=1e-9)
    assert values["rot_ckb_s"] == pytest.approx(list(example_table()["ckb"]), rel=1e-9)
    assert values["ph0_s"] == pytest.approx(REF0, rel=1e-9)
    assert extra == pytest.approx({"rotator_inl_deg": 1.25, "rotator_dnl_deg": 0.5,
                                   "rotator_delay_c0_ps": 590.0, "idd_rotator_ma": 2.5,
                                   "rotator_boundary_excursion_ps": 4.5, "rotator_code_step_glitches": 0})
    (tmp_path / "measure.log").write_text("dnl_deg = 0.5\n")
    with pytest.raises(bp.FitError):
        bp.rotator(tmp_path)
    (tmp_path / "rot_table.csv").unlink()
    with pytest.raises(bp.FitError):
        bp.rotator(tmp_path)


def test_the_table_deck_holds_the_row_decks_circuit():
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]

    def circuit(path):
        text = path.read_text()
        a, b = text.index("* --- circuit (begin)"), text.index("* --- circuit (end)")
        return text[a:b]
    row = circuit(root / "bench" / "rows" / "rotator.sp")
    assert "Xrot ph0" in row and "XLrbn2" in row
    assert circuit(root / "bench" / "model" / "rot_table.sp") == row
