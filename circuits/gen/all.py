#!/usr/bin/env python3
"""Regenerates every generated netlist; --out DIR writes them under DIR instead."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

GENERATED = {
    "circuits/gen/deser.py": "circuits/deser.sp",
    "circuits/gen/cp.py": "circuits/cp.sp",
    "circuits/gen/bbpd.py": "circuits/bbpd.sp",
    "circuits/gen/dqfd.py": "circuits/dqfd.sp",
    "benches/gen/deser.py": "benches/deser.sp",
    "benches/gen/bbpd.py": "benches/bbpd.sp",
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT)
    folder = parser.parse_args(argv).out.resolve()
    for generator, target in GENERATED.items():
        path = folder / target
        path.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, str(ROOT / generator), "--out", str(path)],
                       check=True, stdout=subprocess.DEVNULL)
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
