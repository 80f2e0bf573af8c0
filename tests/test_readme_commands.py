"""The README's set-up commands run what the README says they run.

The set-up block of README.md is read as it stands; each `make TARGET` in it is asked of make with -n (nothing
is run), and its commands must hold the tool that the README's comment names: the lane's `signoff sim ... lane`
call, the tests' firmware runner and pytest. A target that make would not run at all (a phony target with only a
pattern rule: "Nothing to be done") fails here. Also the lane at the other two corners and `make signoff`, which
must run every configuration that CI runs.
"""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# What each set-up command's make -n output must contain (a regular expression on its whole output).
EXPECTED = {
    "lane": r"signoff sim signoff/giquart\.toml lane --corner tt\b",
    "test": r"-m pytest\b.*\btests\b",
}


def setup_commands(readme_text):
    """The `make TARGET` lines of the README's set-up block (between '## Set-up' and the next heading)."""
    m = re.search(r"^## Set-up\n(.*?)(?=^## )", readme_text, re.S | re.M)
    if not m:
        raise ValueError("README has no '## Set-up' section")
    cmds = re.findall(r"^    make ([a-z][a-z0-9-]*)\s", m.group(1), re.M)
    if not cmds:
        raise ValueError("README's set-up section names no make command")
    return cmds


def make_n(target):
    r = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout + r.stderr


def test_setup_block_parsed():
    assert setup_commands((ROOT / "README.md").read_text()) == ["lane", "test"]


def test_setup_block_missing_fails():
    with pytest.raises(ValueError):
        setup_commands("# giquart\n\n## Results\n\nnothing\n")
    with pytest.raises(ValueError):
        setup_commands("## Set-up\n\n    bash .ci/run\n\n## Tree\n")


@pytest.mark.parametrize("target", ["lane", "test"])
def test_setup_command_runs_what_readme_says(target):
    assert target in setup_commands((ROOT / "README.md").read_text())
    rc, out = make_n(target)
    assert rc == 0, out
    assert "Nothing to be done" not in out, out
    assert re.search(EXPECTED[target], out), out


def test_make_test_runs_firmware_runner_first():
    rc, out = make_n("test")
    assert rc == 0, out
    fw = out.find("test_fw")
    py = re.search(r"-m pytest", out)
    assert fw >= 0 and py, out
    assert fw < py.start(), out


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_lane_at_other_corners(corner):
    rc, out = make_n(f"lane-{corner}")
    assert rc == 0, out
    assert re.search(rf"signoff sim signoff/giquart\.toml lane --corner {corner}\b", out), out


def test_make_signoff_runs_every_ci_configuration():
    configs = sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "signoff").glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    assert len(configs) >= 3
    rc, out = make_n("signoff")
    assert rc == 0, out
    for c in configs:
        assert c in out, (c, out)
