"""The parameters of giquart's model, each with where it came from, read and written as JSON.

Every value the model uses is a field of Params (SI units: seconds, volts). A params file is JSON:

    {"generated": "how the file was made", "format": "giquart-model-params 1",
     "values":  {field: value, ...},
     "sources": {field: {"bench": ..., "corner": ..., "date": ..., "deck": ...}, ...}}

load() fails (ParamsError) on a missing or unknown field, a value of the wrong type or length, a number
that is not finite or out of its range, or a field with no source; save() checks the same before it writes.
"""
import dataclasses
import json
import math
import numbers
from pathlib import Path

FORMAT = "giquart-model-params 1"
SOURCE_KEYS = ("bench", "corner", "date", "deck")
APERTURES_FALLBACK = "none: eight copies of aperture_s (the params file gave no per-sampler apertures)"


class ParamsError(ValueError):
    """A params file or object is missing, garbled or incomplete."""


# name: (kind, length or None, (min, max) or None, meaning). kind: "str", "float", "floats".
FIELDS = {
    "corner": ("str", None, None, "the corner's name (tt, slow, fast)"),
    "process": ("str", None, None, "the transistors' corner (tt, ss, ff)"),
    "vdd_v": ("float", None, (1.0, 2.5), "the corner's supply"),
    "temp_c": ("float", None, (-60, 160), "the corner's temperature"),
    "ui_s": ("float", None, (1e-12, 1e-8), "the receiver's bit period, 2 ns / 4"),
    "tx_t0_s": ("float", None, (0, 1e-6), "the lane's frame: the transmitter's bit 0 starts here (bench/lane.tcl)"),
    "phase_t0_s": ("float", None, (0, 1e-6), "the lane's frame: PH0 starts its first rise here (bench/parts/phases.sp)"),
    "tx_vppd_v": ("float", None, (0.01, 5), "transmitter swing into a matched load"),
    "tx_edge_s": ("float", None, (1e-13, 1e-9), "transmitter edge, 0-100 %"),
    # front end: x(t) = sum_k a_k p(t - t_k) at the pads (a_k = +-1, t_k bit k's start), y = H(f(x)) at the samplers
    "pulse_dt_s": ("float", None, (1e-14, 1e-10), "time step of pulse_in_v"),
    "pulse_in_v": ("floats", None, None, "linear pulse at rx_inbuf's input (pads, differential) for a_k = +1, "
                   "sample i at i * pulse_dt_s after the bit's start"),
    "pulse_in_dc_v": ("float", None, (-1, 1), "the pads' differential level for a balanced pattern (offset c)"),
    "buf_in_v": ("floats", None, None, "rx_inbuf static transfer: input differential, increasing"),
    "buf_out_v": ("floats", None, None, "rx_inbuf static transfer: output differential at the sampler inputs"),
    "buf_tau_s": ("float", None, (1e-13, 1e-9), "rx_inbuf output: one-pole time constant"),
    "buf_delay_s": ("float", None, (-1e-10, 2e-10), "rx_inbuf output: delay beyond the pole"),
    "fe_noise_v": ("float", None, (0, 0.1), "rms differential noise at the sampler inputs from termination and buffer"),
    # clocks: rotator CK/CKB after PH0, clock buffer, sampler aperture
    "ph0_s": ("float", None, (0, 1e-6), "PH0's first rising 50 % crossing in the lane's frame"),
    "rot_ck_s": ("floats", 64, (-1e-8, 1e-8), "CK rising 50 % crossing after PH0's, per code, unwrapped"),
    "rot_ckb_s": ("floats", 64, (-1e-8, 1e-8), "CKB rising 50 % crossing after PH0's, per code, unwrapped"),
    "clk_delay_s": ("float", None, (0, 2e-9), "rotator CK to sampler CLK 50 % crossings (clk_buf, wire, sampler)"),
    "aperture_s": ("float", None, (-5e-10, 5e-10), "the mean of apertures_s (printed; the lane model uses each "
                   "sampler's own)"),
    "apertures_s": ("floats", 8, (-5e-10, 5e-10), "each sampler's CLK 50 % crossing to its effective sampling "
                    "instant, E0 D0 E1 D1 E2 D2 E3 D3 (its mismatch sample's)"),
    "offsets_v": ("floats", 8, (-0.2, 0.2), "trip points of the samplers E0 D0 E1 D1 E2 D2 E3 D3 (Q = 1 above)"),
    "sampler_noise_v": ("float", None, (0, 0.1), "sampler input-referred rms noise"),
    # supply
    "supply_gain_s_per_v": ("float", None, (-1e-9, 1e-9), "d(rotator + clock buffer delay)/dVDD"),
    "droop_dt_s": ("float", None, (1e-13, 1e-8), "time step of droop_v"),
    "droop_v": ("floats", None, (-0.5, 0.5), "die supply less its level before the neighbours' step, one repeating record"),
    # assumed
    "rj_rms_s": ("float", None, (0, 1e-10), "random jitter of each sampling instant, rms (a stated assumption)"),
}


@dataclasses.dataclass
class Params:
    corner: str
    process: str
    vdd_v: float
    temp_c: float
    ui_s: float
    tx_t0_s: float
    phase_t0_s: float
    tx_vppd_v: float
    tx_edge_s: float
    pulse_dt_s: float
    pulse_in_v: list
    pulse_in_dc_v: float
    buf_in_v: list
    buf_out_v: list
    buf_tau_s: float
    buf_delay_s: float
    fe_noise_v: float
    ph0_s: float
    rot_ck_s: list
    rot_ckb_s: list
    clk_delay_s: float
    aperture_s: float
    offsets_v: list
    sampler_noise_v: float
    supply_gain_s_per_v: float
    droop_dt_s: float
    droop_v: list
    rj_rms_s: float
    sources: dict = dataclasses.field(default_factory=dict)
    apertures_s: list = None

    def __post_init__(self):
        # A params file written before the per-sampler apertures: every sampler at the mean, and its source
        # says so (APERTURES_FALLBACK), so that the file and the bench's printout show it
        if self.apertures_s is None and isinstance(self.sources, dict):
            self.apertures_s = [self.aperture_s] * 8
            base = self.sources.get("aperture_s")
            src = dict(base) if isinstance(base, dict) else {k: "none" for k in SOURCE_KEYS}
            src["bench"] = APERTURES_FALLBACK
            self.sources = dict(self.sources, apertures_s=src)
        check(self)

    def values(self):
        return {name: getattr(self, name) for name in FIELDS}


def for_mode(p, mode):
    """The parameters of a data-rate mode (model.modes) from those of the quarter rate's block runs.

    Only the transmitter's bit period changes: ui_s becomes the mode's UI, and the pads' pulse the response to
    a bit of that length. The front-end run gives the pulse of a 500 ps bit, p(t) = (s(t) - s(t - UI)) / 2 with
    s the pads' step response (bench/model/build_params.py), so a bit of n UI gives
        p_n(t) = (s(t) - s(t - n UI)) / 2 = p(t) + p(t - UI) + ... + p(t - (n - 1) UI),
    exact for the pads' linear relation (the same step, the same 30 ps edges); the buffer's curve, pole and
    delay, the clocks and the noise do not depend on the data rate. QR returns p itself."""
    from model import modes
    modes.check(mode)
    if abs(p.ui_s - modes.UI_S["qr"]) > 1e-15:
        raise ParamsError(f"for_mode takes the quarter rate's parameters (ui_s 500 ps), not ui_s {p.ui_s:g}")
    if mode == "qr":
        return p
    n = int(round(modes.UI_S[mode] / p.ui_s))
    shift = p.ui_s / p.pulse_dt_s
    if abs(shift - round(shift)) > 1e-6:
        raise ParamsError(f"the pulse's step {p.pulse_dt_s:g} s does not divide the UI {p.ui_s:g} s")
    shift = int(round(shift))
    base = list(p.pulse_in_v)
    out = [0.0] * len(base)
    for m in range(n):
        for i in range(m * shift, len(base)):
            out[i] += base[i - m * shift]
    note = {k: v for k, v in p.sources.get("pulse_in_v", {}).items()}
    note["bench"] = (f"model.params.for_mode('{mode}'): the sum of {n} copies of the quarter rate's pulse "
                     f"{p.ui_s:g} s apart (from: {note.get('bench', 'none')})")
    ui_note = dict(p.sources.get("ui_s", {}), bench=f"model.params.for_mode('{mode}'): the mode's UI")
    return dataclasses.replace(p, ui_s=modes.UI_S[mode], pulse_in_v=out,
                               sources=dict(p.sources, pulse_in_v=note, ui_s=ui_note))


def _number(name, v, rng):
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(float(v)):
        raise ParamsError(f"{name}: {v!r} is not a finite number")
    v = float(v)
    if rng is not None and not rng[0] <= v <= rng[1]:
        raise ParamsError(f"{name} = {v:g} is outside {rng[0]:g}..{rng[1]:g}")
    return v


def check(p):
    """Raise ParamsError unless every field of p has a value of its kind and a source."""
    assert set(FIELDS) == {f.name for f in dataclasses.fields(Params)} - {"sources"}
    if p.apertures_s is None:
        raise ParamsError("apertures_s: no per-sampler apertures")
    for name, (kind, length, rng, _) in FIELDS.items():
        v = getattr(p, name)
        if kind == "str":
            if not isinstance(v, str) or not v:
                raise ParamsError(f"{name}: {v!r} is not a name")
        elif kind == "float":
            setattr(p, name, _number(name, v, rng))
        else:
            if isinstance(v, (str, bytes)) or not hasattr(v, "__len__"):
                raise ParamsError(f"{name}: {v!r} is not a list of numbers")
            vals = [_number(f"{name}[{i}]", x, rng) for i, x in enumerate(v)]
            if length is not None and len(vals) != length:
                raise ParamsError(f"{name} has {len(vals)} values, needs {length}")
            if len(vals) < 2:
                raise ParamsError(f"{name} has {len(vals)} values, needs at least 2")
            setattr(p, name, vals)
    if any(b <= a for a, b in zip(p.buf_in_v, p.buf_in_v[1:])):
        raise ParamsError("buf_in_v does not increase")
    if len(p.buf_in_v) != len(p.buf_out_v):
        raise ParamsError("buf_in_v and buf_out_v differ in length")
    if any(b < a for a, b in zip(p.rot_ck_s, p.rot_ck_s[1:])) or any(b < a for a, b in zip(p.rot_ckb_s, p.rot_ckb_s[1:])):
        raise ParamsError("rot_ck_s / rot_ckb_s must not decrease with the code (unwrapped)")
    if abs(p.aperture_s - sum(p.apertures_s) / len(p.apertures_s)) > 1e-15:
        raise ParamsError(f"aperture_s ({p.aperture_s:g} s) is not the mean of apertures_s")
    if not isinstance(p.sources, dict):
        raise ParamsError("sources is not a table")
    missing = [n for n in FIELDS if n not in p.sources]
    if missing:
        raise ParamsError(f"no source for {', '.join(missing)}")
    extra = [n for n in p.sources if n not in FIELDS]
    if extra:
        raise ParamsError(f"sources for unknown fields {', '.join(extra)}")
    for n, s in p.sources.items():
        if not isinstance(s, dict) or set(s) != set(SOURCE_KEYS) or not all(isinstance(s[k], str) and s[k] for k in SOURCE_KEYS):
            raise ParamsError(f"the source of {n} needs exactly {', '.join(SOURCE_KEYS)} as non-empty text, not {s!r}")
    return p


def to_json(p, generated):
    check(p)
    return {"generated": generated, "format": FORMAT, "values": p.values(), "sources": p.sources}


def save(p, path, generated):
    """Write p to path as JSON; `generated` says how the file was made (its first field)."""
    if not isinstance(generated, str) or not generated:
        raise ParamsError("say how the file was generated")
    data = to_json(p, generated)
    # one line a field, lists on their line, so that the file reads and diffs field by field
    lines = ["{", f' "generated": {json.dumps(data["generated"])},', f' "format": {json.dumps(data["format"])},',
             ' "values": {']
    items = list(data["values"].items())
    for i, (name, value) in enumerate(items):
        lines.append(f"  {json.dumps(name)}: {json.dumps(value, separators=(',', ':'))}" + ("," if i < len(items) - 1 else ""))
    lines.append(" },")
    lines.append(' "sources": {')
    items = list(data["sources"].items())
    for i, (name, value) in enumerate(items):
        lines.append(f"  {json.dumps(name)}: {json.dumps(value)}" + ("," if i < len(items) - 1 else ""))
    lines += [" }", "}"]
    Path(path).write_text("\n".join(lines) + "\n")


def from_json(data, where="params"):
    if not isinstance(data, dict):
        raise ParamsError(f"{where}: not a JSON object")
    if data.get("format") != FORMAT:
        raise ParamsError(f"{where}: format is {data.get('format')!r}, not {FORMAT!r}")
    if not isinstance(data.get("generated"), str) or not data["generated"]:
        raise ParamsError(f"{where}: no 'generated' field")
    extra = set(data) - {"generated", "format", "values", "sources"}
    if extra:
        raise ParamsError(f"{where}: unknown keys {sorted(extra)}")
    values, sources = data.get("values"), data.get("sources")
    if not isinstance(values, dict) or not isinstance(sources, dict):
        raise ParamsError(f"{where}: needs 'values' and 'sources' tables")
    missing = [n for n in FIELDS if n not in values and n != "apertures_s"]   # apertures_s: see Params
    if missing:
        raise ParamsError(f"{where}: missing {', '.join(missing)}")
    unknown = [n for n in values if n not in FIELDS]
    if unknown:
        raise ParamsError(f"{where}: unknown fields {', '.join(unknown)}")
    try:
        return Params(**values, sources=sources)
    except ParamsError as e:
        raise ParamsError(f"{where}: {e}") from None


def load(path):
    """The Params of a JSON file written by save(); a missing, garbled or incomplete file raises ParamsError."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such params file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ParamsError(f"{path}: not JSON ({e})") from None
    return from_json(data, str(path))
