"""tools/cpu_monitor.py: labels, /proc/PID/stat parsing, the sum by label."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpu_monitor", ROOT / "tools" / "cpu_monitor.py")
mon = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mon)


def test_labels():
    assert mon.label_for("/c/build/signoff/giquart/spec/model/tt/frontend", "/c") == "giquart/spec/model/tt"
    assert mon.label_for("/c/build/signoff/giquart/spec/lane/slow", "/c") == "giquart/spec/lane/slow"
    assert mon.label_for("/c/build/ci", "/c/") == "build/ci"
    assert mon.label_for("/c", "/c") == "root"
    assert mon.label_for("/cd/build", "/c") is None
    assert mon.label_for("/tmp", "/c") is None


def test_stat_fields_and_a_name_with_spaces():
    # pid (name) state ppid ... utime=14 stime=15 ... starttime=22
    fields = ["S"] + [str(i) for i in range(4, 60)]
    text = "123 (tcl sh) (x) " + " ".join(fields)
    ticks, start = mon.parse_stat(text)
    assert ticks == 14 + 15
    assert start == 22


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        mon.parse_stat("123 (x) S 1 2")
    with pytest.raises(ValueError):
        mon.parse_stat("no parenthesis here")


def test_sum_takes_each_process_once_at_its_largest_time():
    seen = {(1, 10): ["a", 300, 0.0, 5.0], (2, 11): ["a", 100, 2.0, 9.0], (3, 12): ["b", 50, 1.0, 1.0]}
    table = mon.summarise(seen, 100)
    assert table["a"] == [4.0, 2, 0.0, 9.0]
    assert table["b"] == [0.5, 1, 1.0, 1.0]


def test_signoff_dir_from_environ():
    env = b"A=1\0SIGNOFF_DIR=/c/build/signoff/giquart/spec/lane/tt/model\0B=2\0"
    assert mon.signoff_dir(env) == "/c/build/signoff/giquart/spec/lane/tt/model"
    assert mon.label_for(mon.signoff_dir(env), "/c") == "giquart/spec/lane/tt"
    assert mon.signoff_dir(b"A=1\0") is None
    assert mon.signoff_dir(b"SIGNOFF_DIR=\0") is None


def test_sample_labels_by_signoff_dir_before_cwd(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "clone"
    run = root / "build" / "signoff" / "giquart" / "spec" / "flow" / "tt"
    run.mkdir(parents=True)
    d = proc / "9"
    d.mkdir(parents=True)
    (d / "cwd").symlink_to(root)
    (d / "environ").write_bytes(b"X=1\0SIGNOFF_DIR=" + str(run).encode() + b"\0")
    fields = ["S"] + ["0"] * 10 + ["100", "0"] + ["0"] * 6 + ["5"] + ["0"] * 5
    (d / "stat").write_text("9 (openroad) " + " ".join(fields))
    seen = {}
    mon.sample(str(root), seen, 1.0, proc=str(proc))
    assert list(seen.values()) == [["giquart/spec/flow/tt", 100, 1.0, 1.0]]


def test_sample_counts_a_process_in_the_root(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "clone"
    run = root / "build" / "signoff" / "giquart" / "spec" / "supply" / "slow"
    run.mkdir(parents=True)
    for pid, cwd, ut in ((7, run, 250), (8, tmp_path, 999)):
        d = proc / str(pid)
        d.mkdir(parents=True)
        (d / "cwd").symlink_to(cwd)
        fields = ["S"] + ["0"] * 10 + [str(ut), "50"] + ["0"] * 6 + ["77"] + ["0"] * 5
        (d / "stat").write_text(f"{pid} (ngspice) " + " ".join(fields))
    (proc / "self").mkdir()
    seen = {}
    mon.sample(str(root), seen, 3.0, proc=str(proc))
    assert list(seen.values()) == [["giquart/spec/supply/slow", 300, 3.0, 3.0]]
