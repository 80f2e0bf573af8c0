#!/usr/bin/env python3
"""CPU seconds by bench over a CI run: a sampling monitor of /proc, run beside `bash .ci/run`.

    python3 tools/cpu_monitor.py --root CLONE --out FILE [--interval 1] [--stop STOPFILE]

Every interval it reads each process's user and system time (/proc/PID/stat), its SIGNOFF_DIR (from
/proc/PID/environ: signoff sets it for a bench, and the bench's children inherit it, wherever they run) and its
working folder (/proc/PID/cwd). A process is counted once, by (pid, start time), at the largest time it was seen
with; its label is the run folder under CLONE/build/signoff that its SIGNOFF_DIR (else its working folder) lies in:
CONFIG/spec/BENCH/CORNER (a bench and corner of the spec check, or the sample folder of a mismatch row) or
CONFIG/faults/... (the faults check), the first four parts of the path; any other folder inside CLONE is labelled
by its first two parts (build/ci, tests ...), and the clone itself 'root'. Processes outside CLONE are not counted. It stops when STOPFILE exists (or at SIGTERM)
and writes one line a label: label, CPU s, processes, first and last seen (s from the monitor's start), and the
machine's busy CPU seconds over the same time from /proc/stat. A process that lives under one interval is
missed (its CPU is not in its parent's time while the parent lives), so the figures are lower bounds; the
machine's total is not.
"""
import argparse
import os
import signal
import sys
import time


def label_for(cwd, root):
    """The label of a working folder, or None when it is outside root."""
    root = os.path.normpath(root)
    cwd = os.path.normpath(cwd)
    if cwd == root:
        return "root"
    if not cwd.startswith(root + os.sep):
        return None
    rel = cwd[len(root) + 1:].split(os.sep)
    if rel[:2] == ["build", "signoff"] and len(rel) > 2:
        return "/".join(rel[2:6])
    return "/".join(rel[:2])


def signoff_dir(environ):
    """SIGNOFF_DIR from the bytes of /proc/PID/environ, or None."""
    for item in environ.split(b"\0"):
        if item.startswith(b"SIGNOFF_DIR="):
            return item[len(b"SIGNOFF_DIR="):].decode(errors="replace") or None
    return None


def parse_stat(text):
    """(utime + stime in ticks, start time in ticks) from the text of /proc/PID/stat."""
    close = text.rindex(")")
    fields = text[close + 2:].split()
    # after the name: state is field 3, utime 14, stime 15, starttime 22 (1-based, man 5 proc)
    if len(fields) < 20:
        raise ValueError("short /proc/PID/stat line")
    return int(fields[11]) + int(fields[12]), int(fields[19])


def machine_busy(path="/proc/stat"):
    with open(path) as f:
        cpu = f.readline().split()
    if cpu[0] != "cpu":
        raise ValueError(f"{path}: no cpu line")
    vals = [int(v) for v in cpu[1:]]
    idle = vals[3] + (vals[4] if len(vals) > 4 else 0)
    return sum(vals[:8]) - idle


def sample(root, seen, t, proc="/proc"):
    for name in os.listdir(proc):
        if not name.isdigit():
            continue
        try:
            cwd = os.readlink(os.path.join(proc, name, "cwd"))
            with open(os.path.join(proc, name, "stat")) as f:
                ticks, start = parse_stat(f.read())
        except (OSError, ValueError):
            continue
        lab = label_for(cwd, root)
        try:
            with open(os.path.join(proc, name, "environ"), "rb") as f:
                sd = signoff_dir(f.read())
        except OSError:
            sd = None
        if sd:
            by_dir = label_for(sd, root)
            if by_dir is not None:
                lab = by_dir
        if lab is None:
            continue
        key = (int(name), start)
        old = seen.get(key)
        if old is None:
            seen[key] = [lab, ticks, t, t]
        else:
            old[1] = max(old[1], ticks)
            old[3] = t
            if lab != old[0] and lab != "root":
                old[0] = lab


def summarise(seen, hz):
    """{label: [cpu_s, processes, first, last]}"""
    out = {}
    for lab, ticks, first, last in seen.values():
        row = out.setdefault(lab, [0.0, 0, first, last])
        row[0] += ticks / hz
        row[1] += 1
        row[2] = min(row[2], first)
        row[3] = max(row[3], last)
    return out


def write(path, table, busy_s, wall_s):
    with open(path, "w") as f:
        f.write(f"# machine busy CPU s (/proc/stat) {busy_s:.0f} over {wall_s:.0f} s of wall\n")
        f.write("# label | CPU s | processes | first seen s | last seen s\n")
        for lab in sorted(table, key=lambda k: -table[k][0]):
            cpu, n, first, last = table[lab]
            f.write(f"{lab} | {cpu:.1f} | {n} | {first:.0f} | {last:.0f}\n")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--interval", type=float, default=1.0)
    ap.add_argument("--stop", default=None)
    a = ap.parse_args(argv)
    if not os.path.isdir(a.root):
        print(f"cpu_monitor: {a.root} is not a folder", file=sys.stderr)
        return 2
    hz = os.sysconf("SC_CLK_TCK")
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    seen = {}
    t0 = time.monotonic()
    busy0 = machine_busy()
    while not stop and not (a.stop and os.path.exists(a.stop)):
        sample(a.root, seen, time.monotonic() - t0)
        time.sleep(a.interval)
    sample(a.root, seen, time.monotonic() - t0)
    write(a.out, summarise(seen, hz), (machine_busy() - busy0) / hz, time.monotonic() - t0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
