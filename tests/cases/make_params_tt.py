#!/usr/bin/env python3
"""Writes one of the logic bench's stand-ins (params_tt.json, params_ff_hot.json or params_ss_cold.json)
from a run of the model bench at that stand-in's corner and conditions."""

import argparse
import dataclasses
import os
import subprocess
import sys
import tempfile
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import check_params  # noqa: E402
from model.params import LaneParams  # noqa: E402

# corner, temperature and supply of the run each stand-in comes from: today's tt, the largest
# threshold step (ff, 105 C, 1.71 V, low passives) and the smallest (ss at -40 C)
STAND_INS = {
    "tt": ("tt", 27.0, 1.8),
    "ff_hot": ("ff_hot", 105.0, 1.71),
    "ss_cold": ("ss", -40.0, 1.71),
}


def target_of(name):
    return Path(__file__).with_name(f"params_{name}.json")


TARGET = target_of("tt")


class StandInError(ValueError):
    pass


def find_params(run):
    run = Path(run)
    if not run.is_dir():
        raise StandInError(f"no run folder {run}")
    found = sorted(run.rglob("params.json"))
    if not found:
        raise StandInError(f"no params.json under {run}; is it a run of the model bench?")
    if len(found) > 1:
        listed = ", ".join(str(p.relative_to(run)) for p in found)
        raise StandInError(f"{len(found)} params.json under {run} ({listed}); name the run's own folder")
    return found[0]


def load(path, stand_in="tt"):
    corner, temp_c, vdd_v = STAND_INS[stand_in]
    try:
        params = LaneParams.from_json(path)
    except (ValueError, FileNotFoundError) as exc:
        raise StandInError(str(exc)) from None
    if params.corner != corner or abs(params.temp_c - temp_c) > 1e-9 or abs(params.vdd_v - vdd_v) > 1e-9:
        raise StandInError(f"{path} is at {params.corner}, {params.temp_c} C and {params.vdd_v} V, "
                           f"not {corner}, {temp_c:g} C and {vdd_v} V as the {stand_in} stand-in needs")
    # The model bench writes params.json after acquisition's decks and again after the rest of the
    # set; a run that stopped in between has no aperture and is refused.
    if params.aperture_s is None:
        raise StandInError(f"{path} holds acquisition's decks alone (no slicer aperture), so its run "
                           "stopped before the whole deck set")
    try:
        check_params(params)
    except ValueError as exc:
        raise StandInError(f"{path}: the loop model cannot run from it ({exc})") from None
    return params


def git(repo, *args):
    try:
        done = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise StandInError(f"git {' '.join(args)} failed in {repo}, so the stand-in cannot name its commit "
                           f"({getattr(exc, 'stderr', '') or exc})") from None
    return done.stdout


def tree_state(repo, target):
    # the stand-ins, the one being replaced among them, are no part of the tree that made the run
    skip = {os.path.relpath(Path(path).resolve(), Path(repo).resolve())
            for path in [target, *(target_of(name) for name in STAND_INS)]}
    changed = [line[3:] for line in git(repo, "status", "--porcelain").splitlines() if line[3:] not in skip]
    return "clean" if not changed else "modified: " + ", ".join(changed)


def header(run, path, repo, target):
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return {
        "written_by": "tests/cases/make_params_tt.py",
        "run": str(Path(run).resolve()),
        "params": str(path.relative_to(run)),
        "date": stamp.isoformat(timespec="seconds"),
        "written": datetime.now(timezone.utc).isoformat(timespec="seconds"),
        "commit_when_written": git(repo, "rev-parse", "HEAD").strip(),
        "tree_when_written": tree_state(repo, target),
    }


def write_stand_in(run, target=None, repo=ROOT, stand_in="tt"):
    """Copies the run's parameters to target (the stand-in's own file unless given) with a header
    naming the run; target is kept on any failure."""
    if stand_in not in STAND_INS:
        raise StandInError(f"no stand-in {stand_in!r}; there are {', '.join(STAND_INS)}")
    run, target = Path(run), Path(target) if target is not None else target_of(stand_in)
    path = find_params(run)
    params = load(path, stand_in)
    stand_in = dataclasses.replace(params, sources={**params.sources, "stand_in": header(run, path, repo, target)})

    # written beside the target and renamed, so a failure leaves the old stand-in whole
    handle, temporary = tempfile.mkstemp(prefix=f".{target.stem}.", suffix=".json", dir=target.parent)
    os.close(handle)
    try:
        stand_in.to_json(temporary)
        if LaneParams.from_json(temporary) != stand_in:
            raise StandInError(f"{temporary} does not read back as written")
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    finally:
        Path(temporary).unlink(missing_ok=True)
    return stand_in


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, for example `signoff sim signoff/grulock.toml "
                        "model --corner ff_hot`, or `--corner ss --at temp=-40` for ss_cold")
    parser.add_argument("--stand-in", default="tt", choices=list(STAND_INS))
    parser.add_argument("--out", help="file to write (default: the stand-in's own in tests/cases)")
    args = parser.parse_args()
    out = args.out or str(target_of(args.stand_in))
    try:
        stand_in = write_stand_in(args.run, out, stand_in=args.stand_in)
    except StandInError as exc:
        sys.exit(f"make_params_tt: {exc}; {out} is unchanged")
    origin = stand_in.sources["stand_in"]
    print(f"{out}: from {origin['run']}/{origin['params']} ({origin['date']}), "
          f"written at commit {origin['commit_when_written'][:7]}, tree {origin['tree_when_written']}")


if __name__ == "__main__":
    main()
