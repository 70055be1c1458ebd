"""Ring VCO decks as the lane sees the ring, and the band curves they give."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, spice
from model.params import BandCurves

# lane.sp's wire loads on ck0..ck7
CLOCK_WIRES_F = (15, 10, 10, 10, 15, 5, 10, 5)
# Gate charge of the lane's consumers over a full swing, as capacitance on ck0..ck7. Taken at tt,
# 27 C, band 3 and 0.9 V from the charge through each phase into the real slicers, bbpd, dqfd and
# deser with idle inputs; with these the ring ran within 0.001% of the ring driving the blocks. The
# slicer's clock load then grew from 12.7 to 44 fF (its drain switches and tail follower), so each
# slicer's phase carries 31.5 fF more than that extraction gave. ck4's dummy slicer and its MIM trim
# took 38 and 3.1 fF, from the charge into each over a rising clock edge at tt (60 ps edges through
# 50 ohm), where a resolving slicer took 44.6 fF: the dummy's inputs on the rails keep one side of
# its pair off. The MIM trims on ck4 and ck6 add their values at the kit's typical density (2.0
# fF/um2 and 0.19 fF/um of edge): 6.3 fF (in place of 3.1) and 5.6 fF.
CLOCK_GATES_F = (103.5, 5.5, 46.5, 2.5, 100.2, 0, 49.6, 0)
CONSUMERS = ("slicers D0 and ER, bbpd, deser", "dqfd", "slicer E0, dqfd", "dqfd",
             "slicer D1, bbpd, dqfd, deser, dummy slicer and trim", "", "slicer E1, trim", "")
BIAS_OUTPUTS = ("ib_ctle", "ib_sum0", "ib_sum1", "ib_thr", "ib_dbuf", "ib_cp")

VCTRL_V = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
KICK_V = (0.95, 1.45)   # a1 low and b1 high, both below the rail at every corner (1.47 to 1.54 V)
STEP = 10e-12           # 20 ps steps read the ring 0.07% slow at tt, 10 ps 0.02%
# From the kick the third period still runs about 0.35% long, while the rail recovers the 6 mV that
# the held nodes took from it. The period that starts at the fourth rising edge reads 0.08 to 0.09%
# long against the settled one (tt, band 3 at 0.9 V, at 27 C and 1.8 V, 105 C and 1.71 V, -40 C and
# 1.89 V). Holding b1 alone kept the rail but started some bands up to 3.5 ns later.
START_PERIODS = 4
MEASURED_PERIODS = 1
# A run lasts this many periods of the last point, an upper bound on its own: the first edge read
# comes within a period after START_PERIODS, then MEASURED_PERIODS. One period more is held for the
# drawn ring, which at a high control voltage can miss its first edge after the kick (at ss, -40 C
# and 1.62 V, band 5 at 1.35 V, the fifth edge fell 0.1 ns past six periods).
RUN_PERIODS = 7
RUN_EXTRA = 0.2e-9
DATA_FILE = "vco_b{band}_v{mv}.txt"
TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def fixture():
    """The ring on its own rail, both fed by the bias block, the bias block's other outputs into
    diode loads, and the lane's clock loads."""
    lines = ["* reference, the other outputs into diode loads as in the bias bench\n",
             "Xbias " + " ".join(BIAS_OUTPUTS) + " ib_vco ib_reg vdd vss bias\n"]
    for name in BIAS_OUTPUTS:
        lines.append(f"XL{name} {name} {name} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    lines.append("\n* ring rail\nXreg ib_reg vring vfb vfb vdd vss ring_reg\n")
    lines.append("\nXvco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ib_vco vring vdd vss vco\n")
    lines.append("\n* lane clock loads, wires and the consumers' gate charge\n")
    for k, (wire, gate, who) in enumerate(zip(CLOCK_WIRES_F, CLOCK_GATES_F, CONSUMERS)):
        lines.append(f"Cw_ck{k} ck{k} vss {wire:g}f\n")
        if gate:
            lines.append(f"Cg_ck{k} ck{k} vss {gate:g}f  $ {who}\n")
    # The first stage is held apart (a1 low, b1 high) so the ring leaves its balanced point with ck0
    # low, and below the rail: a kick above vring drives current back through the loads into the
    # rail, which the regulator cannot sink, and the rail started 34 mV high and the fourth period
    # read 0.23% short. The reference's start-up node is held low for the operating point only:
    # below about -10 C the start-up clamps the reference near 1 uA, and ngspice's operating point
    # lands there.
    lines.append(f"\n.ic v(xvco.a1)={KICK_V[0]:g} v(xvco.b1)={KICK_V[1]:g} v(xbias.kick)=0\n")
    return "".join(lines)


def slowest_hz(band, vctrl):
    """A frequency below the ring's at any corner: about 0.85 of the slowest measured
    (ss, 105 C, 1.62 V, where band 0 at 0.45 V ran at 394 MHz)."""
    return 340e6 * 1.07 ** band * (1 + 0.25 * (vctrl - 0.45))


def condition_deck(header, temp_c, vdd, bands, vctrl_v, gear=False):
    """One deck for one temperature and supply: a transient for each band and control voltage.

    Bands and voltages run in rising order of frequency, so each run is sized from the period of
    the run before it (for a new band, from the first run of the band below).

    Every point starts from its own operating point. Stepping the control voltage within one run
    kicks the ring's current reference and load bias (ib and vbp), which take tens of ns to recover.
    At tt, 20 to 40 ns after a 150 mV step, the ring still ran up to 0.23% off a start from the
    operating point.
    """
    bands = sorted(bands)
    vctrl_v = sorted(vctrl_v)
    text = [f"* vco band curves at {temp_c:g} C, {vdd:g} V\n", header,
            f".temp {temp_c:g}\n\n",
            f"Vdd vdd 0 {vdd:g}\nVss vss 0 0\nVctrl vctrl 0 {vctrl_v[0]:g}\n",
            "Vb0 band0 0 0\nVb1 band1 0 0\nVb2 band2 0 0\n\n",
            fixture(),
            # KLU as in the lane: 7 to 20% faster here, the same frequencies within 0.002%
            "\n.options klu\n", ".options method=gear\n" if gear else "",
            ".save v(ck0)\n\n.control\nset wr_singlescale\n",
            f"let pband = {1 / slowest_hz(bands[0], vctrl_v[0]):.6g}\n"]
    for band in bands:
        text.append(f"\n* band {band}\n")
        for bit in range(3):
            text.append(f"alter vb{bit} dc={vdd if (band >> bit) & 1 else 0:g}\n")
        for k, vc in enumerate(vctrl_v):
            if k == 0:
                text.append("let plast = pband\n")
            mv = int(round(vc * 1000))
            # the next run is sized from a period that every run holds, whichever edge the reader takes
            text += [f"alter vctrl dc={vc:g}\n",
                     f"let tstop = {RUN_EXTRA:g} + {RUN_PERIODS:g} * plast\n",
                     f"tran {STEP:g} $&tstop\n",
                     f"meas tran e_first when v(ck0)={vdd / 2:g} rise={START_PERIODS}\n",
                     f"meas tran e_last when v(ck0)={vdd / 2:g} rise={START_PERIODS + MEASURED_PERIODS}\n",
                     f"let plast = (e_last - e_first) / {MEASURED_PERIODS}\n"]
            if k == 0:
                text.append("let pband = plast\n")
            text.append(f"wrdata {DATA_FILE.format(band=band, mv=mv)} v(ck0)\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def settled_frequency(t, v):
    """Ring frequency over the rising edges from START_PERIODS periods after the kick at the
    waveform's start, at least MEASURED_PERIODS of them."""
    edges = measure.crossings(t, v, measure.mid_level(v))
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges")
    start = t[0] + START_PERIODS * (edges[-1] - edges[-2])
    return measure.ring_frequency(t, v, start=start, min_periods=MEASURED_PERIODS)


def check_temperature(log_text, temp_c, runs):
    """Every analysis in the log ran at temp_c, and there were at least runs of them."""
    temps = [float(x) for x in TEMP_LINE.findall(log_text)]
    if len(temps) < runs:
        raise spice.SimulationError(f"the log shows {len(temps)} analyses, expected {runs}")
    wrong = sorted({x for x in temps if abs(x - temp_c) > 1e-6})
    if wrong:
        raise spice.SimulationError(f"analyses ran at {wrong} C, not at {temp_c:g} C")


def read_condition(folder, bands, vctrl_v):
    """{(band, vctrl): Hz} from one condition's folder; every point must be there."""
    freqs = {}
    for band in bands:
        for vc in vctrl_v:
            path = Path(folder) / DATA_FILE.format(band=band, mv=int(round(vc * 1000)))
            t, cols = spice.read_wrdata(path, 1)
            try:
                freqs[(band, vc)] = settled_frequency(t, cols[:, 0])
            except ValueError as exc:
                raise ValueError(f"{path}: {exc}") from None
    return freqs


def condition_folder(folder, temp_c, vdd):
    return Path(folder) / f"t{temp_c:g}_v{vdd * 1000:.1f}".replace("-", "m")


def stiff(log_path):
    """True when ngspice stopped a run of the deck on a time step too small."""
    return "timestep too small" in Path(log_path).read_text(errors="replace").lower()


def aborted_points(log_text, points):
    """The points of a whole deck whose transient stopped on a time step too small, in the deck's
    order, or None unless the log shows one analysis for every point and no other error."""
    index, aborted = -1, []
    for line in log_text.splitlines():
        low = line.lower()
        if TEMP_LINE.search(line):
            index += 1
        elif "timestep too small" in low:
            if index < 0:
                return None
            aborted.append(points[index] if index < len(points) else None)
        elif low.startswith(("error", "fatal")):
            return None
    if index + 1 != len(points) or None in aborted:
        return None
    return sorted(set(aborted), key=points.index)


def run_points(where, header, temp_c, vdd, points, gear=True):
    """Each (band, control voltage) as a deck of its own; the logs joined."""
    logs = []
    for band, vc in points:
        name = f"vco_b{band}_v{int(round(vc * 1000))}" + ("" if gear else "_trap")
        logs.append(spice.run(condition_deck(header, temp_c, vdd, [band], [vc], gear=gear), where, name))
    return "".join(logs)


def rerun_aborted(where, header, temp_c, vdd, bands, vctrl_v):
    """After a whole deck in which some runs stopped on a time step too small: those points alone,
    with the deck's method first and with Gear where that stops too. Returns the joined logs, or
    None where the log does not say which points stopped or a point stops both ways."""
    whole = (where / "vco.log").read_text(errors="replace")
    aborted = aborted_points(whole, [(b, vc) for b in bands for vc in vctrl_v])
    if not aborted:
        return None
    logs = [whole]
    for point in aborted:
        try:
            logs.append(run_points(where, header, temp_c, vdd, [point], gear=False))
        except spice.SimulationError:
            name = f"vco_b{point[0]}_v{int(round(point[1] * 1000))}_trap"
            if not stiff(where / f"{name}.log"):
                raise
            try:
                logs.append(run_points(where, header, temp_c, vdd, [point]))
            except spice.SimulationError:
                return None
    return "".join(logs)


def run_condition(folder, header, temp_c, vdd, bands, vctrl_v):
    where = condition_folder(folder, temp_c, vdd)
    try:
        log = spice.run(condition_deck(header, temp_c, vdd, bands, vctrl_v), where, "vco")
    except spice.SimulationError:
        # A run of a whole deck can stop on "timestep too small" where the same point alone runs
        # clean: at tt, 27 C and 1.8 V band 2 at 0.9 V, 13 ns into the run, at a band switch's
        # source; at ff, -40 C another. Those points run again alone, the deck's other points kept.
        # Where the log does not say which points stopped, the whole deck runs once more with Gear,
        # and where that stops too (ss_lowrc, 105 C, at the rail's bandgap pnps), each point runs
        # as a deck of its own.
        if not stiff(where / "vco.log"):
            raise
        log = rerun_aborted(where, header, temp_c, vdd, bands, vctrl_v)
        if log is not None:
            try:
                check_temperature(log, temp_c, len(bands) * len(vctrl_v))
                return read_condition(where, bands, vctrl_v)
            except (ValueError, spice.SimulationError):
                # a point after a stopped one, sized from its period, may have run too short
                log = None
        if log is None:
            try:
                log = spice.run(condition_deck(header, temp_c, vdd, bands, vctrl_v, gear=True), where, "vco_gear")
            except spice.SimulationError:
                if not stiff(where / "vco_gear.log"):
                    raise
                log = run_points(where, header, temp_c, vdd, [(b, vc) for b in bands for vc in vctrl_v])
    check_temperature(log, temp_c, len(bands) * len(vctrl_v))
    return read_condition(where, bands, vctrl_v)


def band_curves(folder, temps_c, vdds_v, bands=range(8), vctrl_v=VCTRL_V, workers=2):
    """Band curves on the grid of temperatures and supplies, one ngspice process for each pair.

    The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and then set their own temperature and
    supply. Any failed run or missing point raises.
    """
    temps_c = sorted(float(x) for x in temps_c)
    vdds_v = sorted(float(x) for x in vdds_v)
    bands = sorted(int(b) for b in bands)
    vctrl_v = sorted(float(x) for x in vctrl_v)
    if not (temps_c and vdds_v and bands and vctrl_v):
        raise ValueError("band curves need at least one temperature, supply, band and control voltage")
    header = spice.header_from_env()
    conditions = [(t, v) for t in temps_c for v in vdds_v]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {c: pool.submit(run_condition, folder, header, c[0], c[1], bands, vctrl_v)
                for c in conditions}
        try:
            results = {c: job.result() for c, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    table = np.empty((len(temps_c), len(vdds_v), len(bands), len(vctrl_v)))
    for i, t in enumerate(temps_c):
        for j, v in enumerate(vdds_v):
            for k, b in enumerate(bands):
                for m, vc in enumerate(vctrl_v):
                    table[i, j, k, m] = results[(t, v)][(b, vc)]
    return BandCurves(bands=bands, vctrl_v=vctrl_v, temps_c=temps_c, vdds_v=vdds_v,
                      freq_hz=table.tolist())
