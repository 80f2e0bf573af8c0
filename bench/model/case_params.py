"""Copy a model bench's params.json to a test case, saying in its first field how it was made.

    python bench/model/case_params.py build/model/tt/spec/model/tt/params.json tests/cases/model_params_tt.json

The source must be a model bench run's params file (model/params.py reads it, every field with its source);
the copy's `generated` field names the bench, the corner and this command. Used for the logic's cocotb
bench, which runs on the typical corner's parameters.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import params as mp  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        p = mp.load(argv[0])
    except mp.ParamsError as e:
        print(f"case_params: {e}", file=sys.stderr)
        return 1
    corners = {s["corner"] for s in p.sources.values()}
    dates = sorted({s["date"] for s in p.sources.values()})
    mp.save(p, argv[1], f"generated: the model bench (bench/model.tcl) at corner {p.corner} "
                        f"(signoff sim signoff/giquart.toml model --corner {p.corner} --out build/model/{p.corner}), "
                        f"its params.json copied by bench/model/case_params.py on {dates[-1]}; "
                        f"corners of the sources: {', '.join(sorted(corners))}; schematic blocks")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
