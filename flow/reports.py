"""Figures of the routed logic from the reports that flow/run.sh leaves in build/flow.

    python -m flow.reports [build/flow]

Prints each figure as name = number. A missing report, a missing section or a line that does
not read exits non-zero with the reason.
"""

import json
import re
import sys
from pathlib import Path

DESIGN = "grulock_logic"
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def worst_slack(text, kind, where):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} lines 'worst slack {kind}', need one")
    try:
        return float(found[0])
    except ValueError:
        raise ReportError(f"{where}: worst slack {kind} reads '{found[0]}'") from None


def clock_periods(text, where):
    """Periods from report_clock_properties: a header, a rule, then one row a clock."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:3] == ["Clock", "Period", "Waveform"])
    except StopIteration:
        raise ReportError(f"{where}: no clock table") from None
    periods = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        row = re.fullmatch(rf"\s*(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*", line)
        if not row:
            break
        periods[row.group(1)] = float(row.group(2))
    for clock in ("clk_word", "clk_core"):
        if clock not in periods:
            raise ReportError(f"{where}: no period for {clock}")
    return periods


def derate_pct(text, where):
    """The smaller of the early and late derates, in percent, from the SDC the timer wrote."""
    derates = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        row = re.fullmatch(rf"set_timing_derate -(early|late) {NUMBER}\s*", line.strip())
        if not row:
            raise ReportError(f"{where}: unread derate '{line.strip()}'")
        derates[row.group(1)] = float(row.group(2))
    for kind in ("early", "late"):
        if kind not in derates:
            raise ReportError(f"{where}: no {kind} derate")
    return 100 * min(1 - derates["early"], derates["late"] - 1)


def route_violations(text, where):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"{where}: no {key}")
    return int(metrics[key])


def typical(text, where):
    """Area, cells and power at the typical corner."""
    area = re.search(rf"^Design area {NUMBER} um\^2", text, re.M)
    if not area:
        raise ReportError(f"{where}: no design area")
    die = re.search(rf"^die area {NUMBER} um\^2", text, re.M)
    if not die:
        raise ReportError(f"{where}: no die area")
    counts = dict(re.findall(r"^  (\S[\w -]*\S)\s+(\d+)\s+\d+(?:\.\d+)?\s*$", text, re.M))
    if "Total" not in counts:
        raise ReportError(f"{where}: no cell count")
    cells = int(counts["Total"]) - sum(int(counts.get(kind, 0)) for kind in ("Tap cell", "Fill cell"))
    power = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%", text, re.M)
    if not power:
        raise ReportError(f"{where}: no total power")
    return {
        "cell_area_um2": float(area.group(1)),
        "die_area_um2": float(die.group(1)),
        "cells": cells,
        "power_uw": float(power.group(4)) * 1e6,
    }


def figures(work):
    work = Path(work)
    metrics = work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json"
    result = {"route_violations": route_violations(read(metrics), metrics)}

    periods = {}
    derates = []
    for corner in CORNERS:
        report = work / "timing" / f"{corner}.rpt"
        text = read(report)
        result[f"setup_slack_{corner}_ns"] = worst_slack(text, "max", report)
        result[f"hold_slack_{corner}_ns"] = worst_slack(text, "min", report)
        periods[corner] = clock_periods(text, report)
        sdc = work / "timing" / f"{corner}.sdc"
        derates.append(derate_pct(read(sdc), sdc))
    if periods["slow"] != periods["fast"]:
        raise ReportError(f"clock periods differ between corners: {periods}")

    result["derate_pct"] = min(derates)
    result["core_period_ns"] = periods["slow"]["clk_core"]
    result["word_period_ns"] = periods["slow"]["clk_word"]

    report = work / "timing" / "typical.rpt"
    result.update({f"typical_{name}": value for name, value in typical(read(report), report).items()})
    return result


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    try:
        result = figures(work)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
