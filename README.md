# Grulock

Grulock is a 1.25 Gb/s NRZ receiver lane in SKY130 at 1.8 V, built as IP for the host-facing
retimer of an optical module. It takes the host's signal at the pads and delivers a 16-bit word
with no reference clock. A four-stage ring VCO runs at half rate, 625 MHz. A digital
quadricorrelator frequency detector pulls the ring onto the data, and a half-rate bang-bang phase
detector then tracks it, both through one charge pump. A one-tap direct DFE after a
source-degenerated CTLE opens the eye of a 14 dB channel.

Every block is a SPICE subcircuit on the kit's devices, one a file in `circuits/`, and the lane
(`circuits/lane.sp`) only wires them together. Seven are written by hand; `deser`, `dqfd`, `bbpd`,
`cp` and `vco` are still written by the generators in `circuits/gen/` and are to be rewritten by
hand. The logic that searches the band, declares lock and trains the DFE is SystemVerilog in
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
| 1. PRBS7 errors through the channel | 0 | 0 of 127 checked bits (231 simulated) | tt, ss, ff | schematic | lane |
| 2. Inner eye at the summer output | at least 100 mV | 281 mV (tt), 427 mV (ss), 186 mV (ff) | tt, ss, ff | schematic; the row needs the extracted VCO (pending) | lane |
| 3. VCO reach, lowest band's bottom | at most 560 MHz | 400 to 476 MHz | every corner, -40 and 105 C | schematic; the row needs the extracted VCO (pending) | vco |
| 3. VCO reach, highest band's top | at least 690 MHz | 771 to 1016 MHz | every corner, -40 and 105 C | schematic (as above) | vco |
| 3. Least overlap of adjacent bands | at least 0 | 93 MHz | every corner, -40 and 105 C | schematic (as above) | vco |
| 4. Slicer offset sigma, untrimmed | at most 8 mV | 4.84 mV | tt, 30 mismatch samples | schematic | slicer |
| 5. CTLE boost at 625 MHz over DC | at least 7 dB | 8.4 (ff) to 11.1 dB (ss) | every corner | schematic | ctle |
| 6. Differential return loss, 50 to 625 MHz | below -12 dB | -20.1 dB (ss) to -28.6 dB (tt) | every corner | schematic | rx_input |
| 7. Band search and lock | under 40 us | not built (model and logic) | | | |
| 8. Temperature and supply ramp | 0 errors, no band change, no loss of lock | not built (model) | | | |
| Model against transistors, eye height | within 20% | not built (model) | | | |
| Energy per bit (stretch) | at most 40 pJ | 13.8 pJ (tt), 12.5 pJ (ss), 15.7 pJ (ff) | tt, ss, ff | schematic | lane |
| Model BER estimate (stretch) | 1e-12 | not built (model) | | | |
| Frequency detector pull, data 5% and 20% fast and slow (the project's own row) | at least 12.5 net events per 1000 bits, with the right sign | +45.6, +61.0, -49.4, -68.5 at tt; the worst of the corners +45.6, +57.0, -41.9, -49.4 | every corner | schematic | fd_pull |

Each run is the named bench of `signoff run signoff/grulock.toml` in a fresh clone on
2026-12-20, where the whole of `.ci/run` took 43 minutes. The lane also printed, at tt: no
frequency detector events over the checked bits, the BBPD up for 4.0 UI and down for 3.7 UI over
the last 16 settling bits, the ring at 625.15 MHz while checking against 626.59 MHz at its start,
the first data crossings 0.05 UI ahead of ck2, no word layout error and no error sample set on a 0
bit. Started half a UI off the data (`make lane-phase-offset`, the same day and code, the first
crossings 0.45 UI off), the lane at tt still checked 127 bits with no error and a 280 mV eye; its
BBPD was still down for 7.4 of the last 16 settling bits.

![Summer outputs at tt](doc/eye_tt.png)

The summer outputs of that lane run at tt (schematic), folded on the sampling clocks from the
third of the run on; `python doc/plots.py eye RUN_FOLDER doc/eye_tt.png` draws them.

"Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated
in ngspice. Nothing is drawn yet, so no figure comes from an extracted layout, and no figure comes
from the model, which is not built yet. The lane simulates 231 bits at each corner, so it shows no
error rate below about 1 in 127; it is no BER figure. Open items, each with its reason, are listed
in `signoff/pending`, which CI prints.

## Use

Two commands set up a fresh machine and run the work. Both need `signoff`, the project's sign-off
tool, on the PATH, along with ngspice, Icarus Verilog, Python 3.11 with `venv`, and for the tests
Verilator and Yosys (with `read_slang`). Only the last line of a `signoff` run, `SIGNOFF PASS`,
is a sign-off.

| Command | What it does |
|---|---|
| `make lane` | Builds the Python environment and runs the lane at the typical corner: the block decks, the logic around the model, then the whole transistor lane from the logic's start with PRBS7 through the channel, 64 settling and 127 checked bits (about 17 minutes, 28 CPU-minutes) |
| `make test` | Builds the Python environment and runs the project's tests |

`make signoff` runs every check of `signoff/grulock.toml` at every corner, as CI does; only its last
line `SIGNOFF PASS` is a sign-off, and today it ends in `SIGNOFF OPEN` because of the pending list.
`make lane-phase-offset` starts the ring half a UI off the data and `make lane-vctrl-offset`
hands C1 over 1% off (the design review's R4 cases); `make ramp-edges` runs the ramp with the
supply step's edge at 0 and 1 us (R3). `signoff sim signoff/grulock.toml BENCH --corner tt` runs one
bench while designing.

The Python environment lives in `build/venv` and takes the versions in `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `lane.sp`, which wires them; `circuits/gen/` holds the generators of the netlists that say they are generated |
| `rtl/` | The logic: gearbox, PRBS7 checker, registers, sequencer and LMS, top `grulock_logic` |
| `benches/` | One ngspice deck a block bench; `lane.py`, `acquire.py`, `train.py` (bench `model`), `ramp.py` and `vco_drift.py`, the command benches; `logic/`, the logic's closed-loop harness, its bench and reset test |
| `model/` | The channel (scikit-rf), the block decks and their readings, the loop model, the statistical eye, the measurements and the ngspice runner |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Tests of the measurements, the model, the logic and the generators; `tests/cases/` holds the stand-in parameters, `tests/faults/` the planted faults |
| `doc/` | Datasheet, design review table, design failures and plots |

## Channel

The channel is the project's own scikit-rf model of each leg: 100 nF AC coupling at the host,
1.24 m of FR-4 stripline (50 ohm, wideband Debye dielectric with a loss tangent of 0.022 at 1 GHz,
skin-effect conductor), an edge connector (0.3 pF, 1.2 nH, 0.3 pF) and 25 mm of module trace. Its
loss at 625 MHz is 14.0 dB. ngspice gets each leg as the coupling capacitor, a lossless line that
carries the bulk delay, and a 13-pole rational fit of the rest, checked for passivity; a test
checks its pulse in ngspice against the FFT of the model's S21 (peak within 2%, cursors within 4%
of the peak; the fit gives 0.3% and 0.4%). No compliance with any standard is claimed.

![Channel loss](doc/channel_loss.png)
