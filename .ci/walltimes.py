#!/usr/bin/env python3
"""Wall time of every bench run that signoff left under build/signoff, longest first.

A tool's command line (NAME.log.cmd) is written as it starts and its log (NAME.log) is closed as it
ends, so the two files' modification times bound the run.
"""

import sys
from pathlib import Path


def main(root):
    rows = []
    for cmd in Path(root).glob("**/*.log.cmd"):
        log = cmd.with_name(cmd.name.removesuffix(".cmd"))
        if not log.is_file():
            rows.append((float("nan"), log))
            continue
        rows.append((log.stat().st_mtime - cmd.stat().st_mtime, log))
    if not rows:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    rows.sort(key=lambda r: -r[0] if r[0] == r[0] else 0)
    for seconds, folder in rows:
        shown = "unfinished" if seconds != seconds else f"{seconds / 60:6.1f} min"
        print(f"{shown}  {folder.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
