"""Copy a model bench's params.json to a test case, saying in its first field how it was made.

    python bench/model/case_params.py RUN/spec/model/tt/params.json tests/cases/model_params_tt.json --run TEXT

The source must be a model bench run's params file (model/params.py reads it, every field with its source),
with the run's cells.spice beside it (signoff writes it into the bench's folder): each cell there is either
"extracted by Magic" or a schematic, and the copy says which. TEXT names the run (for example "the clean-clone
CI run of d3cb5f4, build/signoff/giquart/spec/model/tt"); where the source lies in a git work tree the copy
also gives that tree's commit and whether its tracked files were unchanged. The copy's `generated` field names
the bench, the corner, the run, the blocks and this command. Used for the logic's cocotb bench and the tests,
which run on the typical corner's parameters.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import params as mp  # noqa: E402

CELL_RE = re.compile(r"^\*\s+(\S+?)(, extracted by Magic)?\s*$")


class CaseError(ValueError):
    """The source run can't be described."""


def cell_views(cells_path):
    """{cell: "extracted" | "schematic"} from a signoff run's cells.spice, in the file's order."""
    cells_path = Path(cells_path)
    if not cells_path.is_file():
        raise CaseError(f"{cells_path}: no cells.spice beside the params file (can't tell extracted blocks "
                        f"from schematic ones)")
    return cell_views_text(cells_path.read_text(), str(cells_path))


def cell_views_text(text, where="cells.spice"):
    """cell_views of the text of a cells.spice."""
    views, last = {}, None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1] if len(line.split()) > 1 else None
            if name is None or last is None or last[0] != name:
                raise CaseError(f"{where}: .subckt {name} has no '* {name}' line before it")
            views[name] = last[1]
            last = None
            continue
        m = CELL_RE.match(line)
        if m and not line.startswith("* The cells"):
            last = (m.group(1), "extracted" if m.group(2) else "schematic")
    if not views:
        raise CaseError(f"{where}: no cells")
    return views


def git_state(path):
    """(short commit, clean) of the git work tree holding path, or None where it is in none."""
    d = Path(path).resolve().parent
    try:
        head = subprocess.run(["git", "-C", str(d), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(d), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return head, not dirty


def describe(p, views, run, git):
    corners = {s["corner"] for s in p.sources.values()}
    dates = sorted({s["date"] for s in p.sources.values()})
    ext = [c for c, v in views.items() if v == "extracted"]
    sch = [c for c, v in views.items() if v == "schematic"]
    blocks = (f"extracted blocks: {', '.join(ext) or 'none'}; schematic blocks: {', '.join(sch) or 'none'}")
    tree = ("" if git is None else
            f"; the run's work tree at commit {git[0]}, {'its tracked files unchanged' if git[1] else 'with tracked files changed'}")
    return (f"generated: the model bench (bench/model.tcl) at corner {p.corner}, {run}{tree}; "
            f"its params.json copied by bench/model/case_params.py (sources dated {dates[-1]}); "
            f"corners of the sources: {', '.join(sorted(corners))}; {blocks}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("source", help="a model bench run's params.json")
    ap.add_argument("dest", help="the test case to write")
    ap.add_argument("--run", required=True, help="names the run that wrote the source")
    a = ap.parse_args(argv)
    if not a.run.strip():
        print("case_params: --run must name the run", file=sys.stderr)
        return 2
    try:
        p = mp.load(a.source)
        views = cell_views(Path(a.source).parent / "cells.spice")
        mp.save(p, a.dest, describe(p, views, a.run.strip(), git_state(a.source)))
    except (mp.ParamsError, CaseError) as e:
        print(f"case_params: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
