import subprocess
import sys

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
