#!/usr/bin/env python3
"""Wall time and CPU seconds of every tool run that signoff left under build/signoff."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

# A tool's command line (NAME.log.cmd) is written as it starts and its log (NAME.log) is closed as
# it ends, so the two files' modification times bound the run.


class ReportError(Exception):
    pass


def wall_times(root):
    """Seconds of each run by its log's path, None for a run that has no log yet."""
    runs = {}
    for cmd in Path(root).glob("**/*.log.cmd"):
        log = cmd.with_name(cmd.name.removesuffix(".cmd"))
        start = cmd.stat().st_mtime
        runs[log.resolve()] = (start, log.stat().st_mtime) if log.is_file() else (start, None)
    return runs


RUN_KEYS = {"log": (str, type(None)), "cpu_s": (int, float), "how": str, "signoff": bool,
            "unseen_cpu_s": (int, float), "unseen_intervals": int, "depth": int}
FILE_KEYS = {"total_cpu_s": (int, float), "signoff_how": str, "shared_intervals": int, "short_jump_runs": int,
             "ended_with_parent": int, "watcher_cpu_s": (int, float), "samples": int, "runs": list}


def load_cpu(path):
    """The watcher's figures of one signoff run, checked for every field the report reads."""
    try:
        figures = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing: the CPU watcher did not finish") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from None

    def check(entry, keys, where):
        if not isinstance(entry, dict):
            raise ReportError(f"{path}: {where} is not a table")
        for key, kind in keys.items():
            value = entry.get(key)
            if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
                raise ReportError(f"{path}: {where} has no valid {key}")
            if isinstance(value, float) and not math.isfinite(value):
                raise ReportError(f"{path}: {where} has {key} = {value}")

    check(figures, FILE_KEYS, "the file")
    for number, run in enumerate(figures["runs"]):
        check(run, RUN_KEYS, f"run {number}")
    if not figures["runs"] or figures["runs"][0]["depth"] != 0 or not figures["runs"][0]["signoff"]:
        raise ReportError(f"{path}: the first run is not signoff itself")
    return figures


def group_of(relative):
    """spec/slicer/tt_sample_7/run.log groups as spec/slicer/tt."""
    parts = list(relative.parent.parts)
    if parts:
        parts[-1] = re.sub(r"_sample_\d+$", "", parts[-1])
    return "/".join(parts) or "."


def minutes(seconds):
    return f"{seconds / 60:6.1f} min"


def report(root, cpu_paths, out=None):
    out = out or sys.stdout
    root = Path(root)
    if not root.is_dir():
        raise ReportError(f"{root} is not a folder")
    walls = wall_times(root)
    files = [load_cpu(path) for path in cpu_paths]
    if not walls and not files:
        raise ReportError(f"no tool runs under {root}")
    top = root.resolve()

    # each log seen by a watcher, then every log that signoff left
    rows = {}
    for number, figures in enumerate(files):
        for index, run in enumerate(figures["runs"][1:]):
            path = Path(run["log"]) if run["log"] else None
            if path is None or not path.is_absolute() or not path.is_relative_to(top):
                command = " ".join(run.get("argv") or ["?"])[:60].replace("/", "_")
                path = top / "other" / f"{number}.{index} {command}"
            if path in rows:
                raise ReportError(f"{cpu_paths[number]}: two runs wrote {path}")
            rows[path] = {"cpu": run["cpu_s"], "how": run["how"], "signoff": run["signoff"], "file": number}
    for path, (start, end) in walls.items():
        row = rows.setdefault(path, {"cpu": None, "how": "", "signoff": False, "file": None})
        row["start"], row["end"] = start, end

    groups = {}
    for path, row in rows.items():
        row["name"] = path.name
        row["leaf"] = f"{path.parent.name}/{path.name}"
        row["fault"] = "faults" in path.relative_to(top).parts
        groups.setdefault(group_of(path.relative_to(top)), []).append(row)

    def cpu_key(row):
        return -row["cpu"] if row["cpu"] is not None else math.inf

    def group_cpu(members):
        return sum(row["cpu"] for row in members if row["cpu"] is not None)

    print(f"{'CPU s':>9}  {'wall':>10}  run", file=out)
    for name, members in sorted(groups.items(), key=lambda item: (-group_cpu(item[1]), item[0])):
        members.sort(key=cpu_key)
        for row in members:
            row["shown"] = show(row)
        if len(members) == 1:
            print(f"{members[0]['shown']}  {name}/{members[0]['name']}{note(members[0])}", file=out)
            continue
        starts = [row["start"] for row in members if "start" in row]
        ends = [row["end"] for row in members if row.get("end") is not None]
        span = minutes(max(ends) - min(starts)) if starts and ends else "-"
        print(f"{group_cpu(members):9.1f}  {span:>10}  {name} ({len(members)} runs)", file=out)
        for row in members:
            print(f"{row['shown']}    {row['leaf']}{note(row)}", file=out)

    status = 0
    for number, figures in enumerate(files):
        status |= summary(cpu_paths[number], figures, [row for row in rows.values() if row["file"] == number], out)
    missing = [row for row in rows.values() if row["cpu"] is None]
    unfinished = [row for row in rows.values() if "start" in row and row["end"] is None]
    print(f"runs the CPU watcher did not see: {len(missing)}; runs with no log yet: {len(unfinished)}", file=out)
    return status


def show(row):
    cpu = f"{row['cpu']:9.1f}" if row["cpu"] is not None else f"{'not seen':>9}"
    if "start" not in row:
        wall = "-"
    elif row["end"] is None:
        wall = "unfinished"
    else:
        wall = minutes(row["end"] - row["start"])
    return f"{cpu}  {wall:>10}"


def note(row):
    words = []
    if row["signoff"]:
        words.append("signoff itself")
    if row["how"] not in ("", "exact"):
        words.append(row["how"])
    return f"  ({', '.join(words)})" if words else ""


def summary(path, figures, rows, out):
    """Sums of one signoff run; 1 when they do not add up to the total its parent reaped."""
    top = figures["runs"][0]
    faults = sum(row["cpu"] for row in rows if row["fault"])
    benches = sum(row["cpu"] for row in rows) - faults
    unseen = sum(run["unseen_cpu_s"] for run in figures["runs"])
    intervals = sum(run["unseen_intervals"] for run in figures["runs"])
    total = figures["total_cpu_s"]
    added = benches + faults + top["cpu_s"] + unseen

    print(f"== {path}", file=out)
    lines = [
        ("rows", benches, f"{sum(not row['fault'] for row in rows)} runs"),
        ("faults", faults, f"{sum(row['fault'] for row in rows)} runs"),
        ("signoff itself", top["cpu_s"], ""),
        ("no run seen", unseen, f"reaped in {intervals} intervals in which no run was seen to end"),
        ("total", total, f"signoff and all below it, as its parent reaped it ({figures['signoff_how']})"),
    ]
    for label, seconds, words in lines:
        print(f"{label:<15}{seconds:10.1f} s {seconds / 60:7.1f} min  {words}".rstrip(), file=out)
    print(f"watcher's own CPU {figures['watcher_cpu_s']:.1f} s over {figures['samples']} samples", file=out)
    print(f"intervals in which several runs ended and shared a jump: {figures['shared_intervals']}; "
          f"runs given their last sample: {figures['ended_with_parent'] + figures['short_jump_runs']}", file=out)
    if abs(added - total) > 0.01 + 1e-6 * total:
        print(f"the runs add up to {added:.1f} s, not the total of {total:.1f} s", file=out)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall time and CPU seconds of each tool run under a signoff folder.")
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("cpu", nargs="*", help="the CPU watcher's file of each signoff run")
    args = parser.parse_args(argv)
    try:
        return report(args.root, args.cpu)
    except ReportError as error:
        print(f"walltimes: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
