"""Builds and runs the logic's reset testbench in Icarus and prints unknown_outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic_reset")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("no RTL sources in rtl/")
    image = run_dir / "reset_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
                            *sources, str(ROOT / "benches" / "logic" / "reset_tb.sv")],
                           capture_output=True, text=True)
    (run_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"iverilog failed:\n{build.stderr}")

    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run_dir, timeout=120)
    (run_dir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        sys.exit(f"vvp failed:\n{sim.stdout}{sim.stderr}")

    found = re.findall(r"^unknown_outputs = (\d+)$", sim.stdout, re.M)
    samples = re.findall(r"^samples = (\d+)$", sim.stdout, re.M)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) < 400:
        sys.exit(f"the reset testbench did not finish:\n{sim.stdout}")
    print(f"unknown_outputs = {found[0]}")


if __name__ == "__main__":
    main()
