# Grulock

Grulock is a 1.25 Gb/s NRZ receiver lane in SKY130 at 1.8 V, built as IP for the host-facing
retimer of an optical module. It takes the host's signal at the pads and delivers a 16-bit word
with no reference clock. A four-stage ring VCO runs at half rate, 625 MHz, its core on a 1.55 V
rail of its own (`ring_reg`) so that a supply step hardly moves it. A digital
quadricorrelator frequency detector pulls the ring onto the data, and a half-rate bang-bang phase
detector then tracks it, both through one charge pump. A one-tap direct DFE after a
source-degenerated CTLE opens the eye of a 14 dB channel.

Every block is a SPICE subcircuit on the kit's devices, one a file in `circuits/`, and the lane
(`circuits/lane.sp`) only wires them together. Nine are written by hand; `deser`, `dqfd`, `bbpd`
and `cp` are still written by the generators in `circuits/gen/` and are to be rewritten by hand. The
VCO is drawn in Magic from the kit's device generators by `layout/vco.tcl`, and every bench that
holds it simulates its extracted netlist. The logic that searches the band, declares lock and trains the DFE is SystemVerilog in
`rtl/`. A Python model in `model/` takes its parameters from short ngspice decks of the blocks at
each corner, and the logic runs in Icarus around it (cocotb) to find the band, tap, threshold and
control voltage from which the transistor lane starts.

```
              ck0..ck7 (625 MHz, 45 deg apart)
                 ^
    pads   +-----+-----+         +-> dfe_summer E -+-> slicer D0 (ck0) --+
 --[ch]--> | rx_term   |-> ctle -+                 +-> slicer ER (ck0) --+
           +-----------+    |    +-> dfe_summer O ---> slicer D1 (ck4) --+--> deser 1:8 --> dout[7:0]
                            |    +-------------------> slicer E0 (ck2) --+        |  clk_word, clk_core
                            |    +-------------------> slicer E1 (ck6) --+        |
                            +-> dbuf -> dqfd --+                         |        v
                                               +--> cp + filter -> vco   <- band, vc_preset, vc_narrow, fd_en
                                  bbpd --------+        (vc_hi, vc_lo out)
```

## Results

| Row of the specification | Limit | Figure | Corners | Source | Run |
|---|---|---|---|---|---|
| 1. PRBS7 errors through the channel | 0 | 0 of 127 checked bits (231 simulated) | tt, ss, ff | schematic, VCO extracted | lane |
| 2. Inner eye at the summer output, worst over the slicer's aperture | at least 100 mV | 354 mV (tt), 441 mV (ss, the row), 248 mV (ff); at the sampling edge 399, 549 and 257 mV | tt, ss, ff | schematic, VCO extracted | lane |
| 3. VCO reach, lowest band's bottom | at most 560 MHz | 382 to 462 MHz | every corner, -40 and 105 C | extracted VCO, `bias` and `ring_reg` schematic | vco |
| 3. VCO reach, highest band's top | at least 690 MHz | 740 (ss, -40 C) to 943 MHz | every corner, -40 and 105 C | extracted (as above) | vco |
| 3. Least overlap of adjacent bands | at least 0 | 50 MHz (ff, -40 C) | every corner, -40 and 105 C | extracted (as above) | vco |
| 4. Slicer offset sigma, untrimmed | at most 8 mV | 4.54 mV | tt, 30 mismatch samples | schematic | slicer |
| 5. CTLE boost at 625 MHz over DC | at least 7 dB | 8.4 (ff) to 11.1 dB (ss) | every corner | schematic | ctle |
| 6. Differential return loss, 50 to 625 MHz | below -12 dB | -20.1 dB (ss) to -28.6 dB (tt) | every corner | schematic | rx_input |
| 7. Band search and lock from data 10% fast and slow | under 40 us | 18.2 us (tt), 18.4 us (ff), the worse of +10% and -10%; no figure at ss in this run (below) | every corner | model, with the logic in Icarus, band curves from the extracted VCO | model |
| 8. Ramp: errors, bits, band changes, losses of lock | 0, at least 3.75 million, 0, 0 | 0, 3.775 million, 0, 0 at tt and ff; peak phase error 0.20 (tt), 0.24 UI (ff); no figure at ss in this run (below) | every corner | model estimate, see below | model |
| Model against transistors, eye height, the model read at the lane's own sampling instants | within 20% | 3.8% (ss, row); 5.1% (tt), 3.0% (ff) | ss (the row), tt and ff printed | model and schematic, VCO extracted | lane |
| Logic bench: failed cases, cases, cases flagged | 0, at least 4, at least 1 | 0, 13, 3 | no corners | RTL in Icarus around the model | logic |
| Outputs unknown after reset | 0 | 0 | no corners | RTL in Icarus | logic_reset |
| Logic routed and timed by the OpenROAD flow (eight rows) | no violation, no negative slack | not built (pending) | | | |
| Energy per bit (stretch) | at most 40 pJ | 14.7 pJ (tt), 13.2 pJ (ss), 16.8 pJ (ff) | tt, ss, ff | schematic, VCO extracted | lane |
| Model BER estimate (stretch) | 1e-12 | below 1e-30 at tt and ff (floored) | every corner | model estimate | model |

The project's own rows:

| Row | Limit | Figure | Corners | Source | Run |
|---|---|---|---|---|---|
| Frequency detector pull, data 5% and 20% fast and slow | at least 12.5 net events per 1000 bits, with the right sign | worst of the corners +45.6, +57.0, -41.9, -49.4 | every corner | schematic | fd_pull |
| Deserialiser words out of place | 0 of 6 | 0 | every corner | schematic | deser |
| VCO drift from 27 to 105 C | at most 6% | 0.78% (tt), 2.46% (ss), 0.57% (ff) | every corner | extracted VCO | vco_drift |
| VCO drift, 105 C against -40 C with the supply 5% apart | at most 10% | 2.02% (tt), 3.07% (ss), 4.91% (ff) | every corner | extracted VCO | vco_drift |
| VCO shift for a 5% supply step | at most 1% | 0.48% (tt), 0.68% (ss), 0.46% (ff), the ring on `ring_reg` | every corner | extracted VCO | vco_drift |
| Bias current after a 1 us supply ramp | at least 12 uA | 14.0 uA (ss, -40 C) to 29.5 uA | every corner, -40 and 105 C | schematic | bias |
| Ring rail's dropout margin at 105 C and 1.71 V, band 7 at 1.35 V | at least 0 | 36.0 mV (tt), 48.9 mV (ss), 24.8 mV (ff) | every corner | schematic, VCO extracted | ring_reg |
| Ring rail's settling to 1 mV after a band change between 0 and 7 | at most 280 ns | 125 ns (tt), 158 ns (ss), 104 ns (ff) | every corner | schematic, VCO extracted | ring_reg |
| ck4 against half a period after ck0 | within 10 ps | -2.9 ps (tt), -3.1 ps (ss), -5.0 ps (ff) | every corner | schematic, VCO extracted | lane |
| ck6 against half a period after ck2 | within 10 ps | -7.7 ps (tt), -8.2 ps (ss), -8.3 ps (ff) | every corner | schematic, VCO extracted | lane |
| Edges' lead, ck2 before a quarter period after ck0 | 45 to 75 ps (design 60 ps) | 61.2 ps (tt), 71.0 ps (ss), 54.4 ps (ff) | every corner | schematic, VCO extracted | lane |

Unless a figure names another run, it comes from the named bench of `signoff run` on
`signoff/grulock.toml` and `signoff/vco.toml` in a fresh clone on 2026-12-21 (`.ci/run`, started
at 17:59 UTC at commit dd1ae9d, empty HOME). That run did not pass: the `model` bench at ss stopped
in the ramp's band-curve decks, where at -40 C and 1.62 V the drawn ring's fifth edge after the kick
fell 0.1 ns past the decks' six periods, so rows 7 and 8 and the BER estimate have no figure at ss
in it, and its spec group ended `ERROR`. Every other row was met but the pending ones. The
deserialiser's and the logic's faults were caught; the frequency detector's could not be judged,
since `lock_time` had no figure at ss without it either, so `signoff/grulock.toml` ended `SIGNOFF
FAIL`. `signoff/vco.toml` ended `SIGNOFF OPEN`: DRC, LVS, extraction and the layout fault passed,
and its one row is pending for the tool's reason given in the datasheet. The decks now
hold one period more (`model/vco_decks.py`); that change was checked on the failing deck alone and
has not had a CI run. The previous fresh-clone run that passed, at 11:37 UTC at commit 52abf8a with
the schematic VCO, took 52 minutes 43 seconds on 8 cores and 372 CPU-minutes, against CI's aim of 30
minutes (pending, `ci-time`). CI reads each bench run's CPU from `/proc` beside `signoff` and prints
it with the wall time.

At tt the lane was handed band 4, tap -2 and threshold 23 with C1 at 0.754 V, at ss band 5, tap
-2, threshold 25 and 0.887 V, and at ff band 2, tap +2 (the CTLE under-equalises there), threshold
21 and 1.008 V. Its drawn ring started within 0.13% (tt), 0.15% (ss) and 0.03% (ff) of the model's
band curve, which the model takes from the same extracted ring. The lane also printed no frequency
detector event over the checked bits, no word layout error and no error sample on a 0 bit at any
corner, fitted first post-cursors of -10.4 mV at the CTLE and +0.1 mV at the summer at tt (-16.3
and +0.4 mV at ss), and a recovered-clock time-interval error of 176 ps peak to peak and 48 ps rms
at tt (132 and 34 ps at ss, 90 and 24 ps at ff) against the phase model's 115, 145 and 127 ps of
bang-bang dither. Over the slicer's aperture the eye falls 11.4% (tt), 19.8% (ss) and 3.7% (ff)
from the sampling edge, most of it before the edge where the pulse's own slope takes it and the
model's eye falls too; after the edge, where the kickback lands, it falls 5.5%, 3.2% and 2.5%,
within the design review's 15%.

The odd half is sampled half a period after the even one: ck4 carries a clock-only dummy slicer and
a small MIM trim up to ck0's load, and comes -2.9 ps (tt), -3.1 ps (ss) and -5.0 ps (ff) from half
a period after ck0. ck6 sits within 8.3 ps of half a period after ck2, against 4.2 ps with the
schematic VCO. The edge clocks lead their quarter places by 61.2, 71.0 and 54.4 ps against a design
value of 60 ps. The lead moves the data samples later, toward the summer's peak, because the edge
slicers watch the CTLE output, and the loop model samples with the same lead; the datasheet's
section on clock phases gives the reason for its value.

The model's eye for the agreement is read at the lane's own sampling instants, bit by bit over the
checked bits, at the same aperture offsets and by the same rule as the lane's eye, because the
lane's recovered clock dithers about its mean phase. Read so, the model gives 336 mV (tt), 424 mV
(ss) and 241 mV (ff) against the lane's 354, 441 and 248 mV, so it agrees within 5.1%, 3.8% and
3.0%. Read at the lane's mean phase alone it gives 361, 435 and 248 mV (2.1%, 1.2% and 0.1%).

The ramp is a model estimate over 3.775 million bits with the front end's noise from the `.noise`
deck at each of its temperatures and supplies (1.08 mV at tt and 0.88 mV at ff rms at the summer at
the corner itself; the bench at ss stopped before it printed its own), 8 ps rms of random jitter on the data edges, and the loop's own
bang-bang dither. The model's BER estimate uses the same noise and jitter at the phase
the loop settles on; it is floored at 1e-30, where the estimate no longer means anything. The
transistor lane simulates 231 bits at each corner, so it shows no error rate below about 1 in 127;
it is no BER figure.

![Summer outputs at tt](doc/eye_tt.png)

The summer outputs of the lane at tt in the fresh-clone run (schematic, VCO extracted), folded on
the sampling clocks, with the slicer's aperture shaded; `python doc/plots.py eye RUN_FOLDER
doc/eye_tt.png` draws them from a lane run folder.

![Training on the model at tt](doc/training_tt.png)

Tap, threshold and C1 against time in the `model` bench at tt of the fresh-clone run (model with the
logic in Icarus, band curves from the extracted VCO): lock comes near 15 us and Track at 26.1 us
(the dashed lines), the tap trains to -2 and dithers to -3 and back, the threshold trains to code 23
and holds it, and C1 settles at 0.75 V. `python doc/plots.py training RUN_FOLDER
doc/training_tt.png` draws it.

![Model bathtub at tt](doc/bathtub_tt.png)

The model's bathtub at tt from the same run's parameters and hand-over, with the trained tap, from
crossing to crossing around the loop's sampling instant: 706 ps open at 1e-12 with the front end's
noise alone (1.1 mV rms), 514 ps with 8 ps rms of random jitter and the loop's 110 ps of dither
added. It is an estimate of the model's, not a
measured error rate; `python doc/plots.py bathtub RUN_FOLDER OUT 8` draws it from a `model` run
folder.

"Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated
in ngspice. "Extracted" means the VCO's netlist extracted by Magic from its layout (capacitance
only); the VCO is the one drawn block, so every bench that holds it, the lane and the `model`
bench's band curves included, simulates it extracted beside the other blocks' schematics. "Model"
means the Python model of `model/`, whose parameters come from ngspice decks of the blocks that
each bench runs at its own corner. Open items, each with its reason, are listed in
`signoff/pending`, which CI prints; the crossed corners run once outside CI are in
`doc/crossed_corners.md`.

## Use

Two commands set up a fresh machine and run the work. Both need `signoff`, the project's sign-off
tool, on the PATH, along with ngspice, Magic and netgen with the SKY130 kit under `$PDK_ROOT`,
Icarus Verilog, Python 3.11 with `venv`, and for the tests Verilator and Yosys (with `read_slang`). Only the last line of a `signoff` run, `SIGNOFF PASS`,
is a sign-off.

| Command | What it does |
|---|---|
| `make lane` | Builds the Python environment and the VCO's layout, and runs the lane at the typical corner: the block decks, the logic around the model, then the whole transistor lane from the logic's start with PRBS7 through the channel, 64 settling and 127 checked bits (at ss alone 9.4 minutes on 2026-12-21; at tt the transistor run alone takes about 9 minutes of one core) |
| `make test` | Builds the Python environment and runs the project's tests |

`make layout` draws the VCO into `build/layout/vco.gds` from `layout/vco.tcl` (Magic, about two
seconds), since no GDS is committed; every target that simulates the lane or a VCO bench builds it
first. `make signoff` runs every check of `signoff/grulock.toml` and then of `signoff/vco.toml`, the drawn
VCO's own configuration, at every corner, as CI does; only a run's last line `SIGNOFF PASS` is a
sign-off, and today neither ends so because of the pending list. `make
vco-netlist-check` shows with netgen that the hand-written VCO netlist, as it replaced its
generator, equals the flat netlist the generator wrote.
`make lane-phase-offset` starts the ring half a UI off the data and `make lane-vctrl-offset`
hands C1 over 1% off (the design review's R4 cases); `make ramp-edges` runs the `model` bench with
the ramp's supply step at an edge of 0 and of 1 us (R3), and `make ramp-temperature-ends` runs it
with the ramp locked at either temperature end and C1 near either edge of the narrow window before
it crosses to the other end (S4). Their last results are in `doc/cases_outside_ci.md`. `signoff sim
signoff/grulock.toml BENCH --corner tt` runs one bench while designing. `make standin
RUN=FOLDER` copies the parameters of a `model` run at tt into `tests/cases/params_tt.json`, the
logic bench's stand-in, with the run's folder, date and commit in its sources. `make edge-lead
RUN=FOLDER` scans the edges' lead on the loop model with the block decks of a `model` run at each
corner and prints the eye over the slicer's aperture against it.

The Python environment lives in `build/venv` and takes the versions in `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `lane.sp`, which wires them; `circuits/gen/` holds the generators of the netlists that say they are generated |
| `layout/` | The VCO's layout script (`vco.tcl`) and its parts, drawn in Magic from the kit's device generators |
| `rtl/` | The logic: gearbox, PRBS7 checker, registers, sequencer and LMS, top `grulock_logic` |
| `benches/` | One ngspice deck a block bench; `model.py`, `lane.py` and `vco_drift.py`, the command benches; `edge_lead.py`, the lead scan; `logic/`, the logic's closed-loop harness, its bench and reset test |
| `model/` | The channel (scikit-rf), the block decks and their readings, the loop model, the statistical eye, the measurements and the ngspice runner |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Tests of the measurements, the model, the logic, the generators and CI's time report; `tests/cases/` holds the stand-in parameters and their generator, `tests/faults/` the planted faults |
| `doc/` | Datasheet, design review table, design failures, plots and the layout's picture (`layout_plot.py`) |

## Channel

The channel is the project's own scikit-rf model of each leg: 100 nF AC coupling at the host,
1.24 m of FR-4 stripline (50 ohm, wideband Debye dielectric with a loss tangent of 0.022 at 1 GHz,
skin-effect conductor), an edge connector (0.3 pF, 1.2 nH, 0.3 pF) and 25 mm of module trace. Its
loss at 625 MHz is 14.0 dB. ngspice gets each leg as the coupling capacitor, a lossless line that
carries the bulk delay, and a 13-pole rational fit of the rest, checked for passivity; a test
checks its pulse in ngspice against the FFT of the model's S21 (peak within 2%, cursors within 4%
of the peak; the fit gives 0.3% and 0.4%). No compliance with any standard is claimed.

![Channel loss](doc/channel_loss.png)
