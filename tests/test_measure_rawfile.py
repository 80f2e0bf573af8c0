"""The raw file reader against files that a tiny ngspice run writes, and against broken copies."""

import shutil
import subprocess

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, write_raw

# 1 V step at 1 ns (1 ps edge) into R = 1 kohm, C = 1 pF through a 0 V sense source: tau = 1 ns.
DECK = """rc step
V1 in 0 PULSE(0 1 1n 1p 1p 10n 20n)
Vmeas in a 0
R1 a out 1k
C1 out 0 1p
.control
set num_threads=1
tran 5p 4n 0 5p
set filetype=binary
write rc_bin.raw v(out) i(vmeas) i(v1)
set filetype=ascii
write rc_asc.raw v(out) i(vmeas) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH: the reader's test cannot run"
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(DECK)
    run = subprocess.run([ngspice, "-b", "rc.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "rc_bin.raw", folder / "rc_asc.raw"


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_rc_step_known_values(rc_files, which):
    t, vec = read_raw(rc_files[which], ["V(out)", "i(vmeas)", "i(v1)"])
    assert set(vec) == {"v(out)", "i(vmeas)", "i(v1)"}
    assert t[0] == 0 and abs(t[-1] - 4e-9) < 1e-15
    tau_after = 1e-9 + 0.5e-12 + 1e-9                     # one time constant after the step's middle
    vout = np.interp(tau_after, t, vec["v(out)"])
    assert vout == pytest.approx(1 - np.exp(-1), rel=2e-3)
    # the sense source's current flows from its + node (in) to its - node (a): positive into the RC
    assert np.interp(tau_after, t, vec["i(vmeas)"]) == pytest.approx(np.exp(-1) * 1e-3, rel=5e-3)
    assert np.interp(tau_after, t, vec["i(v1)"]) == pytest.approx(-np.exp(-1) * 1e-3, rel=5e-3)
    assert np.interp(0.9e-9, t, vec["v(out)"]) == pytest.approx(0, abs=1e-9)


def test_binary_and_ascii_agree(rc_files):
    tb, vb = read_raw(rc_files[0])
    ta, va = read_raw(rc_files[1])
    assert np.allclose(tb, ta, rtol=1e-12, atol=0)
    assert np.allclose(vb["v(out)"], va["v(out)"], rtol=1e-12, atol=1e-15)


def test_missing_vector_raises(rc_files):
    with pytest.raises(RawFileError, match="v\\(nothere\\)"):
        read_raw(rc_files[0], ["v(out)", "v(nothere)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
@pytest.mark.parametrize("cut", [9, 1000])
def test_truncated_copy_raises(rc_files, tmp_path, which, cut):
    data = rc_files[which].read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_garbled_files_raise(rc_files, tmp_path):
    text = rc_files[1].read_bytes()
    cases = {
        "count": text.replace(b"No. Points:", b"No. Points: x", 1),
        "complex": text.replace(b"Flags: real", b"Flags: complex", 1),
        "value": text.replace(b"\t0.000000000000000e+00", b"\t0.0000000000000x0e+00", 1),
        "trailing": rc_files[0].read_bytes() + b"\x00junk",
        "header only": text[: text.index(b"Variables:")],
    }
    for name, data in cases.items():
        bad = tmp_path / "bad.raw"
        bad.write_bytes(data)
        with pytest.raises(RawFileError):
            read_raw(bad)
            pytest.fail(name)


@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip_and_empty_capture(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "w.raw", t, {"v(D0)": t * 2, "i(vmeas)": -t}, binary=binary)
    tt, vec = read_raw(tmp_path / "w.raw")
    assert np.array_equal(tt, t) and np.array_equal(vec["v(d0)"], t * 2) and np.array_equal(vec["i(vmeas)"], -t)
    write_raw(tmp_path / "e.raw", [], {"v(d0)": []}, binary=binary)
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "e.raw")
