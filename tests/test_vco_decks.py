import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import spice, vco_decks

ROOT = Path(__file__).resolve().parents[1]
HEADER = ".include /kit/header.spice\n.include /run/cells.spice\n"


def square(freq, t, delay=0.2e-9):
    phase = ((t - delay) * freq) % 1.0
    return np.where((phase < 0.5) & (t >= delay), 1.8, 0.0)


def clock(t, periods, delay=0.201e-9):
    """A clock high for the first half of each period in turn, rising first at delay (between
    samples, so a single period reads exactly)."""
    edges = delay + np.concatenate([[0], np.cumsum(periods)])
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(periods) - 1)
    high = (t >= delay) & (t - edges[k] < 0.5 * np.asarray(periods)[k])
    return np.where(high, 1.8, 0.0)


def element_values(text, prefix):
    """{name: value in fF} of the capacitors whose names start with prefix."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"({prefix}\S*)\s+\S+\s+\S+\s+([0-9.]+)f\b", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def test_deck_sets_its_own_temperature_and_supply_after_the_header():
    deck = vco_decks.condition_deck(HEADER, -40, 1.7955, [4, 3], [0.9, 0.45])
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines.index(".temp -40") > lines.index(".include /run/cells.spice")
    assert "Vdd vdd 0 1.7955" in lines
    assert "alter vb0 dc=1.7955" in lines and "alter vb2 dc=1.7955" in lines
    # bands and control voltages run upward, so each run is sized from a slower one
    order = [(m.group(1), m.group(2)) for m in re.finditer(r"wrdata vco_b(\d)_v(\d+)\.txt", deck)]
    assert order == [("3", "450"), ("3", "900"), ("4", "450"), ("4", "900")]
    assert len([ln for ln in lines if ln.startswith("tran ")]) == 4
    assert "ib_vco vring vdd vss vco" in deck and "Iib" not in deck
    assert "Xreg ib_reg vring vfb vfb vdd vss ring_reg" in lines
    # each run is sized for the edges that the reader takes
    rises = {int(x) for x in re.findall(r"^meas tran \S+ when v\(ck0\)=0\.89775 rise=(\d+)$", deck, re.M)}
    assert rises == {vco_decks.START_PERIODS, vco_decks.START_PERIODS + vco_decks.MEASURED_PERIODS}
    assert vco_decks.RUN_PERIODS >= vco_decks.START_PERIODS + 1 + vco_decks.MEASURED_PERIODS
    assert lines.index(".options klu") < lines.index(".control")


def test_clock_wires_are_the_lanes():
    lane = element_values((ROOT / "circuits/lane.sp").read_text(), "Cw_ck")
    assert lane == {f"Cw_ck{k}": float(c) for k, c in enumerate(vco_decks.CLOCK_WIRES_F)}


def test_row_bench_carries_the_same_ring_and_loads():
    bench = (ROOT / "benches/vco.sp").read_text()
    fixture = vco_decks.fixture()
    for prefix in ("Cw_ck", "Cg_ck"):
        assert element_values(bench, prefix) == element_values(fixture, prefix)
        assert element_values(fixture, prefix)
    devices = lambda text: sorted(re.sub(r"\s+\$.*", "", ln).split(None, 1)[1]
                                  for ln in text.splitlines() if re.match(r"X(bias|L|reg|vco)", ln))
    assert devices(bench) == devices(fixture)
    assert "v(xbias.kick)=0" in bench and "v(xbias.kick)=0" in fixture


# the rail bench holds the rail as the fixture does; the loop bench opens it at its feedback ports
@pytest.mark.parametrize("bench_file, held", [("benches/ring_reg.sp", "bias|L|reg|vco"),
                                              ("benches/ring_reg_loop.sp", "bias|L|vco")])
def test_rail_benches_carry_the_same_ring_and_loads(bench_file, held):
    bench = (ROOT / bench_file).read_text()
    fixture = vco_decks.fixture()
    for prefix in ("Cw_ck", "Cg_ck"):
        assert element_values(bench, prefix) == element_values(fixture, prefix)
    devices = lambda text: sorted(re.sub(r"\s+\$.*", "", ln).split(None, 1)[1]
                                  for ln in text.splitlines() if re.match(rf"X({held})", ln))
    assert devices(bench) == devices(fixture)


def test_loop_bench_opens_the_rail_at_its_feedback_ports():
    bench = (ROOT / "benches/ring_reg_loop.sp").read_text()
    # the rail's feedback ports on either side of the probe, and the guesses the operating point needs
    assert re.search(r"^Xreg ib_reg \S+ fb fbg vdd vss ring_reg$", bench, re.M)
    assert re.search(r"^Vprobe fb fbg ", bench, re.M) and re.search(r"^Iprobe 0 fb ", bench, re.M)
    assert "v(vring)=1.45" in bench and "v(xbias.kick)=0" in bench


def test_every_ring_deck_holds_the_same_kick_below_the_rail():
    kick = lambda text: sorted(re.findall(r"v\(xvco\.(\w+)\)=([0-9.]+)", text))
    fixture = kick(vco_decks.fixture())
    assert fixture == [("a1", "0.95"), ("b1", "1.45")]
    for bench in ("benches/vco.sp", "benches/ring_reg.sp"):
        assert kick((ROOT / bench).read_text()) == fixture
    # the ring's rail sits at 1.47 V or more at every corner (band 7 on 1.35 V at 1.71 V)
    assert max(float(v) for _, v in fixture) < 1.47


def test_rail_bench_steps_where_its_figures_look():
    from model import post

    bench = (ROOT / "benches/ring_reg.sp").read_text()

    def times(source):
        line = next(ln for ln in bench.splitlines() if ln.startswith(source + " "))
        values = re.search(r"PWL\((.*)\)", line).group(1).split()[0::2]
        scale = {"n": 1e-9, "u": 1e-6}
        return [float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) for v in values]

    # each step starts at one of the post's edges and takes at most 10 ns
    supply = times("Vstep")
    assert supply[1::2] == pytest.approx(list(post.SUPPLY_EDGES_S))
    assert [b - a for a, b in zip(supply[1::2], supply[2::2])] == pytest.approx([10e-9] * 3)
    band2 = times("Vb2")
    assert band2[1::2][:2] == pytest.approx(list(post.BAND_EDGES_S))
    assert times("Vb0")[-2] == pytest.approx(post.BAND_END_S)
    assert post.BAND_END_S < post.SUPPLY_EDGES_S[0] - post.SETTLED_WINDOW_S


def test_settled_frequency_reads_from_four_periods_after_the_kick():
    # first edge 0.55 periods after the kick: the short period from 5.47 ns is left out
    periods = [1.42e-9, 1.58e-9, 1.59e-9, 1.55e-9, 1.6e-9, 1.6e-9, 1.6e-9]
    t = np.arange(0, 0.88e-9 + sum(periods), 2e-12)
    v = clock(t, periods, delay=0.881e-9)
    assert vco_decks.settled_frequency(t, v) == pytest.approx(625e6, rel=1e-4)
    # first edge 1.5 periods after the kick: the edge at 7.08 ns is the first one read
    periods = [1.58e-9, 1.5e-9, 1.6e-9, 1.6e-9, 1.6e-9]
    t = np.arange(0, 2.4e-9 + sum(periods), 2e-12)
    v = clock(t, periods, delay=2.401e-9)
    assert vco_decks.settled_frequency(t, v) == pytest.approx(625e6, rel=1e-4)
    # a period that starts after four periods counts
    periods = [1.58e-9, 1.5e-9, 1.6e-9, 1.5e-9, 1.5e-9]
    t = np.arange(0, 2.4e-9 + sum(periods), 2e-12)
    v = clock(t, periods, delay=2.401e-9)
    assert vco_decks.settled_frequency(t, v) == pytest.approx(1 / 1.5e-9, rel=1e-4)
    t = np.arange(0, 30e-9, 2e-12)
    assert vco_decks.settled_frequency(t, square(400e6, t)) == pytest.approx(400e6, rel=1e-4)
    assert vco_decks.settled_frequency(t, square(800e6, t)) == pytest.approx(800e6, rel=1e-4)


def test_settled_frequency_needs_a_period_after_the_start():
    # edges from 0.201 ns every 1.6 ns: the first read is at 6.601 ns, the next at 8.201 ns
    periods = [1.6e-9] * 6
    t = np.arange(0, 0.2e-9 + sum(periods), 2e-12)
    assert vco_decks.settled_frequency(t, clock(t, periods)) == pytest.approx(625e6, rel=1e-4)
    periods = periods[:-1]
    t = np.arange(0, 0.2e-9 + sum(periods), 2e-12)
    with pytest.raises(ValueError):
        vco_decks.settled_frequency(t, clock(t, periods))
    with pytest.raises(ValueError):
        vco_decks.settled_frequency(t, np.zeros_like(t))


def test_temperature_check_reads_every_analysis():
    line = "Doing analysis at TEMP = {:f} and TNOM = 27.000000\n"
    vco_decks.check_temperature(line.format(-40) * 3, -40, 3)
    with pytest.raises(spice.SimulationError):
        vco_decks.check_temperature(line.format(-40) * 2 + line.format(105), -40, 3)
    with pytest.raises(spice.SimulationError):
        vco_decks.check_temperature(line.format(-40) * 2, -40, 3)
    with pytest.raises(spice.SimulationError):
        vco_decks.check_temperature("no analysis\n", 27, 1)


FAKE = '''
import re, sys
import numpy as np
mode = "{mode}"
deck = open(sys.argv[-1]).read()
temp = float(re.search(r"^\\.temp (\\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^Vdd vdd 0 (\\S+)", deck, re.M).group(1))
if mode == "error":
    print("Error: measure  e_last  when(WHEN) : out of interval")
    sys.exit(0)
runs = deck.count("\\ntran ")
if mode == "stiff_always" or (mode == "stiff" and runs > 1):
    print("doAnalyses: TRAN:  Timestep too small; time = 1.18e-08, timestep = 1.25e-23")
    print("tran simulation(s) aborted")
    sys.exit(0)
# stiff_second: a whole deck's second run stops, as does that point alone in stiff_second_trap
# unless with Gear; other runs and every point alone run clean
gear = "method=gear" in deck
stop_alone = mode == "stiff_second_trap" and runs == 1 and not gear and "alter vb1 dc=1.8" in deck
bits, vc, done = [0, 0, 0], 0.0, 0
for line in deck.splitlines():
    if line.startswith("wrdata ") and mode.startswith("stiff_second") and (
            (runs > 1 and done == 2) or stop_alone):
        print("doAnalyses: TRAN:  Timestep too small; time = 1.18e-08, timestep = 1.25e-23")
        print("tran simulation(s) aborted")
        np.savetxt(line.split()[1], np.c_[np.arange(3) * 1e-9, np.zeros(3)])
        continue
    if line.startswith("tran "):
        done += 1
    m = re.match(r"alter vb(\\d) dc=(\\S+)", line)
    if m:
        bits[int(m.group(1))] = float(m.group(2)) > vdd / 2
    m = re.match(r"alter vctrl dc=(\\S+)", line)
    if m:
        vc = float(m.group(1))
    if line.startswith("tran "):
        print(f"Doing analysis at TEMP = {{27.0 if mode == 'temp' else temp:f}} and TNOM = 27.000000")
    m = re.match(r"wrdata (\\S+)", line)
    if m and mode != "nodata":
        band = bits[0] + 2 * bits[1] + 4 * bits[2]
        f = 1e6 * (500 + 40 * band + 200 * (vc - 0.9) - 0.1 * temp + 100 * (vdd - 1.8))
        t = np.arange(0, 12.5 / f, 2e-12)
        v = np.where(((t - 0.2e-9) * f) % 1.0 < 0.5, vdd, 0.0)
        np.savetxt(m.group(1), np.c_[t, v])
'''


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """An ngspice on PATH that writes square waves at a known frequency, or fails as told."""
    def install(mode="ok"):
        bindir = tmp_path / "bin"
        bindir.mkdir(exist_ok=True)
        exe = bindir / "ngspice"
        exe.write_text(f"#!{sys.executable}\n" + FAKE.format(mode=mode))
        exe.chmod(0o755)
        monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = tmp_path / f"{name}.spice"
            path.write_text("* stand-in\n")
            monkeypatch.setenv(name, str(path))
        return tmp_path / "runs"
    return install


def test_band_curves_fills_the_grid_in_order(stand_in):
    folder = stand_in()
    curves = vco_decks.band_curves(folder, [105, -40], [1.89, 1.71], bands=[5, 2], vctrl_v=[1.2, 0.6])
    assert curves.temps_c == [-40, 105] and curves.vdds_v == [1.71, 1.89]
    assert curves.bands == [2, 5] and curves.vctrl_v == [0.6, 1.2]
    table = np.asarray(curves.freq_hz)
    assert table.shape == (2, 2, 2, 2)
    expect = 1e6 * (500 + 40 * 5 + 200 * (0.6 - 0.9) + 4 + 100 * (1.89 - 1.8))
    assert table[0, 1, 1, 0] == pytest.approx(expect, rel=2e-4)
    assert curves.freq(2, 1.2, 105, 1.71) == pytest.approx(
        1e6 * (500 + 80 + 60 - 10.5 - 9), rel=2e-4)


def test_band_curves_runs_each_point_alone_when_whole_decks_stall(stand_in):
    folder = stand_in("stiff")
    curves = vco_decks.band_curves(folder, [105], [1.71], bands=[1, 4], vctrl_v=[0.6, 1.2])
    expect = 1e6 * (500 + 40 * 4 + 200 * (1.2 - 0.9) - 10.5 + 100 * (1.71 - 1.8))
    assert np.asarray(curves.freq_hz)[0, 0, 1, 1] == pytest.approx(expect, rel=2e-4)
    where = vco_decks.condition_folder(folder, 105, 1.71)
    assert vco_decks.stiff(where / "vco.log") and vco_decks.stiff(where / "vco_gear.log")
    assert sorted(p.name for p in where.glob("vco_b*_v*.sp")) == [
        "vco_b1_v1200.sp", "vco_b1_v600.sp", "vco_b4_v1200.sp", "vco_b4_v600.sp"]


# The second run of the deck is the lower band at 1.2 V. Alone it runs clean with the deck's own
# method, or in stiff_second_trap only with Gear.
@pytest.mark.parametrize("mode, band, decks", [
    ("stiff_second", 1, ["vco.sp", "vco_b1_v1200_trap.sp"]),
    ("stiff_second_trap", 2, ["vco.sp", "vco_b2_v1200.sp", "vco_b2_v1200_trap.sp"])])
def test_band_curves_runs_again_only_the_point_that_stopped(stand_in, mode, band, decks):
    folder = stand_in(mode)
    curves = vco_decks.band_curves(folder, [27], [1.8], bands=[band, 4], vctrl_v=[0.6, 1.2])
    expect = 1e6 * (500 + 40 * band + 200 * (1.2 - 0.9) - 2.7)
    assert np.asarray(curves.freq_hz)[0, 0, 0, 1] == pytest.approx(expect, rel=2e-4)
    where = vco_decks.condition_folder(folder, 27, 1.8)
    assert sorted(p.name for p in where.glob("*.sp")) == decks


def test_aborted_points_reads_the_log_in_deck_order():
    head = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-23\n"
    points = [(0, 0.6), (0, 0.9), (1, 0.6)]
    assert vco_decks.aborted_points(head + head + stop + head, points) == [(0, 0.9)]
    assert vco_decks.aborted_points(head + stop + head + head + stop, points) == [(0, 0.6), (1, 0.6)]
    assert vco_decks.aborted_points(head * 3, points) == []
    # a stop before any analysis, a run missing, another error: the log does not say
    assert vco_decks.aborted_points(stop + head * 3, points) is None
    assert vco_decks.aborted_points(head + head + stop, points) is None
    assert vco_decks.aborted_points(head * 3 + "Error: no such vector\n", points) is None


@pytest.mark.parametrize("mode, error", [("error", spice.SimulationError),
                                         ("stiff_always", spice.SimulationError),
                                         ("temp", spice.SimulationError),
                                         ("nodata", FileNotFoundError)])
def test_band_curves_refuses_a_failed_run(stand_in, mode, error):
    folder = stand_in(mode)
    with pytest.raises(error):
        vco_decks.band_curves(folder, [105], [1.8], bands=[3], vctrl_v=[0.9])


def test_band_curves_needs_the_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        vco_decks.band_curves(tmp_path, [27], [1.8], bands=[3], vctrl_v=[0.9])
