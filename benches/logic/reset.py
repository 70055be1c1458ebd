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

    print(f"unknown_outputs = {unknown_outputs(sim.stdout)}")


def unknown_outputs(stdout):
    """The testbench's count of unknown output bits; exits when it did not finish or when the retry
    counter was not read, or read other than 0, after reset."""
    found = re.findall(r"^unknown_outputs = (\d+)$", stdout, re.M)
    samples = re.findall(r"^samples = (\d+)$", stdout, re.M)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) < 400:
        sys.exit(f"the reset testbench did not finish:\n{stdout}")
    reads = re.findall(r"^retry_reads = (\d+)$", stdout, re.M)
    nonzero = re.findall(r"^retry_nonzero = (\d+)$", stdout, re.M)
    if len(reads) != 1 or len(nonzero) != 1 or int(reads[0]) < 1:
        sys.exit(f"the reset testbench did not read the retry counter:\n{stdout}")
    if int(nonzero[0]):
        sys.exit(f"the retry counter read other than 0 in {nonzero[0]} of {reads[0]} reads after reset")
    return int(found[0])


if __name__ == "__main__":
    main()
