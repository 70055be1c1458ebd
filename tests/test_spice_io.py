import fcntl
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from model import spice
from model.post import main as post_main


def test_read_wrdata_real_and_complex(tmp_path):
    p = tmp_path / "a.txt"
    np.savetxt(p, np.c_[[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    x, y = spice.read_wrdata(p, 2)
    assert y.shape == (2, 2) and y[1, 1] == 6.0
    x, y = spice.read_wrdata(p, 1)
    assert y[0, 0] == 3 + 5j


def test_read_wrdata_refuses_missing_garbled_and_wrong_width(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "none.txt", 1)
    p = tmp_path / "g.txt"
    p.write_text("1 2\n3 abc\n")
    with pytest.raises(ValueError):
        spice.read_wrdata(p, 1)
    np.savetxt(p, np.ones((3, 4)))
    with pytest.raises(ValueError):
        spice.read_wrdata(p, 1)


def test_run_raises_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("bad deck\nR1 a 0 1k\nXbad a 0 nosuchcell\n.op\n.end\n", tmp_path)


def test_post_ctle_prints_boost(tmp_path, capsys):
    f = np.geomspace(1e5, 1e10, 201)
    h = 0.8 * (1 + 1j * f / 200e6) / (1 + 1j * f / 1.6e9)
    np.savetxt(tmp_path / "ctle_ac.txt", np.c_[f, h.real, h.imag])
    assert post_main(["ctle", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("boost_db = 9.70")


def test_post_fails_on_missing_data(tmp_path):
    for bench in ("ctle", "rx_input", "slicer", "vco"):
        assert post_main([bench, str(tmp_path)]) == 1
    assert post_main(["nosuch", str(tmp_path)]) == 2


def _fake_ngspice(tmp_path, body):
    """A stand-in ngspice on PATH that prints what a real one prints and then waits."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(0o755)
    return f"{bindir}:"


def test_run_stops_at_a_failed_operating_point(tmp_path, monkeypatch):
    pid_file = tmp_path / "pid"
    path = _fake_ngspice(tmp_path, f"echo $$ > {pid_file}\n"
                                   "echo 'Warning: source stepping failed'\n"
                                   "echo 'Note: Transient op started'\nexec sleep 600\n")
    monkeypatch.setenv("PATH", path + os.environ["PATH"])
    with pytest.raises(spice.OperatingPointError):
        spice.run("deck\n.end\n", tmp_path / "run")
    # the stand-in was ended, not waited for
    pid = int(pid_file.read_text())
    assert not Path(f"/proc/{pid}").exists()


def test_run_passes_a_clean_log(tmp_path, monkeypatch):
    path = _fake_ngspice(tmp_path, "echo 'Note: Dynamic gmin stepping completed'\necho done\n")
    monkeypatch.setenv("PATH", path + os.environ["PATH"])
    assert "done" in spice.run("deck\n.end\n", tmp_path / "run")


def test_run_passes_a_real_operating_point(tmp_path):
    text = spice.run("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n", tmp_path)
    assert "transient op" not in text.lower()


# Slots

def test_slot_count_follows_the_environment(monkeypatch):
    monkeypatch.delenv(spice.SLOTS_ENV, raising=False)
    assert spice.slot_count() == len(os.sched_getaffinity(0))
    monkeypatch.setenv(spice.SLOTS_ENV, "3")
    assert spice.slot_count() == 3
    for bad in ("0", "-2", "two", ""):
        monkeypatch.setenv(spice.SLOTS_ENV, bad)
        with pytest.raises(ValueError):
            spice.slot_count()


def test_a_run_waits_for_a_free_slot(tmp_path):
    taken = []

    def third():
        with spice.slot(2, tmp_path) as k:
            taken.append(k)

    with spice.slot(2, tmp_path) as first:
        with spice.slot(2, tmp_path) as second:
            assert (first, second) == (0, 1)
            waiting = threading.Thread(target=third)
            waiting.start()
            waiting.join(1.0)
            assert waiting.is_alive() and not taken
        waiting.join()
    assert taken == [1]


def test_a_failed_run_gives_its_slot_back(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, "1")
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    with pytest.raises(spice.SimulationError):
        spice.run("bad deck\nXbad a 0 nosuchcell\n.op\n.end\n", tmp_path / "bad")
    with open(tmp_path / "slots" / "slot0", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
