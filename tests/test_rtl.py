"""The logic lints clean and synthesises, and the reset testbench's output is read correctly."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.logic import reset

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def test_rtl_sources_are_there():
    assert len(SOURCES) >= 5


def test_verilator_lint_is_clean():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "grulock_logic", *SOURCES],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr, done.stderr


def test_yosys_reads_and_synthesises_with_slang(tmp_path):
    script = f"read_slang {' '.join(SOURCES)}; hierarchy -top grulock_logic; synth -top grulock_logic; stat"
    done = subprocess.run([tool("yosys"), "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True, timeout=600)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").is_file() else ""
    assert done.returncode == 0, done.stdout + done.stderr
    cells = re.findall(r"^\s+(\d+)\s+cells?$", log, re.M) or re.findall(r"Number of cells:\s+(\d+)", log)
    assert cells, "yosys printed no cell count"
    assert int(cells[-1]) > 500


# reading the reset testbench

RESET_OUTPUT = "samples = 421\nunknown_outputs = 0\nretry_reads = 25\nretry_nonzero = 0\n"


def test_reset_reading_takes_the_unknown_count():
    assert reset.unknown_outputs(RESET_OUTPUT) == 0
    assert reset.unknown_outputs(RESET_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = 3")) == 3


@pytest.mark.parametrize("change", [("retry_nonzero = 0", "retry_nonzero = 1"), ("retry_reads = 25", "retry_reads = 0"),
                                    ("retry_reads = 25\n", ""), ("retry_nonzero = 0\n", ""),
                                    ("unknown_outputs = 0\n", ""), ("samples = 421", "samples = 399"),
                                    ("retry_nonzero = 0", "retry_nonzero = x")])
def test_reset_reading_fails_on_a_missing_or_bad_line(change):
    with pytest.raises(SystemExit):
        reset.unknown_outputs(RESET_OUTPUT.replace(*change))
