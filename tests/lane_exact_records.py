"""The typed-in records of tests/test_model_lane_exact.py, from the lane model as it was at a given commit.

    python tests/lane_exact_records.py [--commit d0ceebe] [--write]

Takes the tree's model/ and bench/measure/ (which model/lane.py imports) at the commit (git archive, into a
temporary folder), and runs the test file's cases on
tests/cases/model_params_tt.json with that model first on the path (the test module is imported there, so its
cases, digest and record_json are the ones run). Prints the TRACK and LANE lists as Python; --write puts them
in the test file in place of the lists there. Fails where the commit, the params file or a run fails.
"""
import argparse
import io
import os
import re
import subprocess
import sys
import tarfile
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEST = ROOT / "tests" / "test_model_lane_exact.py"
LIST_RE = {name: re.compile(rf"^{name} = \[\n.*?^\]\n", re.S | re.M) for name in ("TRACK", "LANE")}


def records():
    """(TRACK, LANE) source text, from the model that is first on sys.path (run in the child process)."""
    import json  # noqa: F401
    import numpy as np
    import test_model_lane_exact as t
    from model import params as mp
    from model.lane import LaneModel
    from model.loop import Loop
    from model.track import track
    p = mp.load(t.CASE)
    params = {"qr": p, "hr": mp.for_mode(p, "hr")}
    out = ["TRACK = ["]
    for case in t.TRACK:
        mode, hold, sj, ppm = case[0]
        kw = {"lane_kwargs": {"sj": sj}} if sj else {}
        tau, rec = track(params[mode], ppm, 1, 60, t.TAU_C[mode], settle_words=220 if hold else 40,
                         holdoff=hold, mode=mode, **kw)
        ph = float(rec["sj_phase_rad"][0, 3]) if sj else None
        out.append(f"    ({case[0]!r}, {t.digest(tau.tobytes())!r}, {t.digest(t.record_json(rec).encode())!r}, "
                   f"{float(tau[0, 0])!r},")
        out.append(f"     {float(tau[-1, -1])!r}, {list(rec['codes'][-5:])!r}, {rec['steps_up']}, "
                   f"{rec['steps_down']}, {rec['early']}, {rec['late']}, {rec['engaged_words']}, "
                   f"{rec['released_words']}, {rec['blocked_steps']}, {rec['freq'][-1]!r}, {ph!r}),")
    out.append("]")
    lane_out = ["LANE = ["]
    for case in t.LANE:
        mode, ppm = case[0]
        lane = LaneModel(params[mode], ppm=ppm, seed=3)
        loop = Loop(1, lane.reference_codes(mode=mode)[0], 0, holdoff=True, mode=mode)
        outs, inst = [], []
        for _ in range(120):
            d8, e8 = lane.cycle(*loop.controls())
            loop.cycle(d8, e8)
            outs.append((d8, e8))
            inst.append(lane.last_instants.copy())
        lane_out.append(f"    ({case[0]!r}, {t.digest(__import__('json').dumps(outs).encode())!r}, "
                        f"{t.digest(np.array(inst).tobytes())!r}, {outs[-3:]!r},")
        lane_out.append(f"     {float(inst[-1][5])!r}, {loop.code}),")
    lane_out.append("]")
    return "\n".join(out) + "\n", "\n".join(lane_out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("--commit", default="d0ceebe", help="the commit whose model/ makes the records")
    ap.add_argument("--write", action="store_true", help="put the lists in tests/test_model_lane_exact.py")
    a = ap.parse_args(argv)
    try:
        tar = subprocess.run(["git", "-C", str(ROOT), "archive", a.commit, "model", "bench/measure"], capture_output=True,
                             check=True).stdout
    except subprocess.CalledProcessError as e:
        print(f"lane_exact_records: git archive {a.commit} model bench/measure failed: {e.stderr.decode().strip()}",
              file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as tmp:
        with tarfile.open(fileobj=io.BytesIO(tar)) as tf:
            tf.extractall(tmp)
        env = dict(os.environ, PYTHONPATH=os.pathsep.join([tmp, str(ROOT / "tests")]))
        code = ("import sys; sys.path[:0] = sys.argv[1:3]; sys.argv = sys.argv[:1]; "
                "import lane_exact_records as r, model, bench.measure.prbs as pr; "
                "assert model.__file__.startswith(sys.path[0]), model.__file__; "
                "assert pr.__file__.startswith(sys.path[0]), pr.__file__; "
                "print(''.join(r.records()), end='')")
        run = subprocess.run([sys.executable, "-c", code, tmp, str(ROOT / "tests")], env=env, cwd=tmp,
                             capture_output=True, text=True)
    if run.returncode != 0:
        print(f"lane_exact_records: the run on {a.commit}'s model failed:\n{run.stderr}", file=sys.stderr)
        return 1
    text = run.stdout
    if not a.write:
        print(text, end="")
        return 0
    src = TEST.read_text()
    for name, rx in LIST_RE.items():
        new = rx.search(text)
        if new is None or len(rx.findall(src)) != 1:
            print(f"lane_exact_records: no single {name} list in the output or the test file", file=sys.stderr)
            return 1
        src = rx.sub(lambda _m, s=new.group(0): s, src)
    TEST.write_text(src)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
