# Grulock

Grulock is a 1.25 Gb/s NRZ receiver lane in SKY130 at 1.8 V, built as IP for the host-facing
retimer of an optical module. It takes the host's signal at the pads and delivers a 16-bit word
with no reference clock. A four-stage ring VCO runs at half rate, 625 MHz. A digital
quadricorrelator frequency detector pulls the ring onto the data, and a half-rate bang-bang phase
detector then tracks it, both through one charge pump. A one-tap direct DFE after a
source-degenerated CTLE opens the eye of a 14 dB channel.

Every block is a hand-written SPICE subcircuit on the kit's devices, in `circuits/`. The lane
(`circuits/lane.sp`) only wires them together.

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

RESULTS_TABLE

"Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated
in ngspice. Nothing is drawn yet, so no figure comes from an extracted layout, and no figure comes
from the model, which is not built yet. The lane simulates 231 bits at each corner, so it shows no
error rate below about 1 in 127; it is no BER figure. Open items, each with its reason, are listed
in `signoff/pending`, which CI prints.

## Use

Two commands set up a fresh machine and run the work. Both need `signoff`, the project's sign-off
tool, on the PATH, along with ngspice and Python 3.11 with `venv`.

| Command | What it does |
|---|---|
| `make lane` | Builds the Python environment and runs the whole transistor lane at the typical corner: PRBS7 through the channel, 64 settling and 127 checked bits |
| `make test` | Builds the Python environment and runs the project's tests |

`make signoff` runs every check of `signoff/grulock.toml` at every corner, as CI does; only its last
line `SIGNOFF PASS` is a sign-off, and today it ends in `SIGNOFF OPEN` because of the pending list.
`make lane-phase-offset` starts the ring half a UI off the data (the design review's R4 case).
`signoff sim signoff/grulock.toml BENCH --corner tt` runs one block bench while designing.

The Python environment lives in `build/venv` and takes the versions in `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest).

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `lane.sp`, which wires them; `circuits/gen/` holds the generators of the netlists that say they are generated |
| `benches/` | One ngspice deck a block bench, and `lane.py`, the lane bench |
| `model/` | The channel (scikit-rf), the measurements, and the ngspice runner |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Tests of the measurements, the channel and the generators; `tests/faults/` holds planted faults |
| `doc/` | Datasheet, design review table, design failures and plots |

## Channel

The channel is the project's own scikit-rf model of each leg: 100 nF AC coupling at the host,
1.24 m of FR-4 stripline (50 ohm, wideband Debye dielectric with a loss tangent of 0.022 at 1 GHz,
skin-effect conductor), an edge connector (0.3 pF, 1.2 nH, 0.3 pF) and 25 mm of module trace. Its
loss at 625 MHz is 14.0 dB. ngspice gets it as an RLGC ladder with 30 ps LC sections and Foster
branches for the skin and dielectric loss; a test checks the ladder's pulse in ngspice against the
FFT of the model's S21 (peak within 2%, cursors within 4% of the peak). No compliance with any
standard is claimed.

![Channel loss](doc/channel_loss.png)
