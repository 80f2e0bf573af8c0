"""Read (and, for tests, write) ngspice raw files of a real transient analysis.

Both ngspice formats are read: binary (`set filetype=binary`, the default) and ascii. A binary file holds
after its `Binary:` line No. Points records of No. Variables little-endian float64 values; an ascii file
holds after `Values:` one record a point: the point's index, then its values. The first variable is time.
Names are lower-cased, as ngspice writes them: 'v(d0)', 'i(vmeas)'.

A missing file, a header that does not parse, a data block shorter or longer than its header says, a
non-finite value, a time that runs backwards, or a vector asked for and not in the file each raise.
"""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated or garbled, or lacks a vector asked for."""


def read_raw(path, names=None):
    """Return (time, {name: values}) of the transient plot in an ngspice raw file.

    names: the vectors wanted (any case); None returns every vector but time. Each one asked for and
    not in the file raises RawFileError.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = list(_plots(data, path))
    tran = [p for p in plots if p[0].lower().startswith("transient")]
    if len(tran) != 1:
        raise RawFileError(f"{path}: {len(tran)} transient plots in the file, need exactly one")
    _, variables, values = tran[0]
    if variables[0] != "time":
        raise RawFileError(f"{path}: first vector is {variables[0]!r}, not time")
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in the data")
    time = values[:, 0]
    if time.size < 2:
        raise RawFileError(f"{path}: {time.size} time points, need at least 2 (empty capture)")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    table = {name: values[:, k] for k, name in enumerate(variables) if k > 0}
    if names is None:
        return time, table
    wanted = {}
    for name in names:
        key = name.lower()
        if key not in table:
            raise RawFileError(f"{path}: no vector {key!r} (the file has {', '.join(sorted(table))[:400]})")
        wanted[key] = table[key]
    return time, wanted


def _plots(data, path):
    """Yield (plotname, variable names, values[points, variables]) for each plot in the file."""
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            return
        header, pos, kind = _header(data, pos, path)
        try:
            nvar = int(header["no. variables"])
            npts = int(header["no. points"])
            flags = header.get("flags", "real").split()
            plotname = header["plotname"]
        except (KeyError, ValueError) as exc:
            raise RawFileError(f"{path}: garbled header ({exc})") from None
        if "real" not in flags or "complex" in flags:
            raise RawFileError(f"{path}: flags {header.get('flags')!r}: only real data is read")
        variables = _variables(header.get("variables", ""), nvar, path)
        if kind == "binary":
            size = npts * nvar * 8
            if len(data) - pos < size:
                raise RawFileError(f"{path}: truncated: {len(data) - pos} data bytes, header says {size}")
            values = np.frombuffer(data, dtype="<f8", count=npts * nvar, offset=pos).reshape(npts, nvar)
            pos += size
        else:
            end = data.find(b"\nTitle:", pos)
            end = len(data) if end < 0 else end + 1
            values = _ascii_values(data[pos:end], npts, nvar, path)
            pos = end
        yield plotname, variables, values.copy()


def _header(data, pos, path):
    """Parse header lines from pos up to `Binary:` or `Values:`; return (fields, data offset, kind)."""
    fields, last = {}, None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: truncated or garbled header (no Binary: or Values: line)")
        try:
            line = data[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header (not text)") from None
        pos = end + 1
        if line.strip() in ("Binary:", "Values:"):
            return fields, pos, line.strip()[:-1].lower()
        if line.startswith((" ", "\t")) and last == "variables":
            fields["variables"] += line + "\n"
        elif ":" in line:
            key, value = line.split(":", 1)
            last = key.strip().lower()
            fields[last] = value.strip() + ("\n" if last == "variables" else "")
        elif line.strip():
            raise RawFileError(f"{path}: garbled header line {line[:80]!r}")


def _variables(text, nvar, path):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != nvar or any(len(r) < 3 or r[0] != str(k) for k, r in enumerate(rows)):
        raise RawFileError(f"{path}: variable list does not match No. Variables = {nvar}")
    return [r[1].lower() for r in rows]


def _ascii_values(block, npts, nvar, path):
    if block and not block.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated: the ascii data does not end with a full line")
    tokens = block.split()
    if len(tokens) != npts * (nvar + 1):
        raise RawFileError(f"{path}: truncated or garbled: {len(tokens)} ascii tokens, "
                           f"header says {npts * (nvar + 1)}")
    try:
        table = np.array([float(x) for x in tokens]).reshape(npts, nvar + 1)
    except ValueError as exc:
        raise RawFileError(f"{path}: garbled ascii value ({exc})") from None
    if not np.array_equal(table[:, 0], np.arange(npts)):
        raise RawFileError(f"{path}: garbled ascii data (point indices out of order)")
    return table[:, 1:]


def write_raw(path, time, vectors, binary=True, title="written by measure.rawfile"):
    """Write a real transient raw file in ngspice's layout: time, then vectors (name -> values)."""
    time = np.asarray(time, dtype=float)
    names = list(vectors)
    cols = [time] + [np.asarray(vectors[n], dtype=float) for n in names]
    if any(c.shape != time.shape for c in cols):
        raise ValueError("every vector needs one value per time point")
    kinds = ["time"] + ["current" if n.lower().startswith("i(") else "voltage" for n in names]
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(cols)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{k}\t{n.lower()}\t{kinds[k]}" for k, n in enumerate(["time"] + names)]
    table = np.column_stack(cols) if time.size else np.zeros((0, len(cols)))
    with open(path, "wb") as f:
        f.write(("\n".join(lines) + "\n" + ("Binary:" if binary else "Values:") + "\n").encode("ascii"))
        if binary:
            f.write(table.astype("<f8").tobytes())
        else:
            for k, row in enumerate(table):
                f.write((f" {k}" + "".join(f"\t{x:.17e}\n" for x in row) + "\n").encode("ascii"))
