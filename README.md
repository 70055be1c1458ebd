# Grulock

Grulock is a 1.25 Gb/s NRZ receiver lane in SKY130 at 1.8 V, built as IP for the host-facing
retimer of an optical module. It takes the host's signal at the pads and delivers a 16-bit word
with no reference clock. A four-stage ring VCO runs at half rate, 625 MHz, its core on a rail of
about 1.5 V from a regulator with its own bandgap reference (`ring_reg`), so that a supply step
hardly moves it. A digital
quadricorrelator frequency detector pulls the ring onto the data, and a half-rate bang-bang phase
detector then tracks it, both through one charge pump. A one-tap direct DFE after a
source-degenerated CTLE opens the eye of a 14 dB channel.

Every block is a SPICE subcircuit on the kit's devices, one a file in `circuits/`, and the lane
(`circuits/lane.sp`) only wires them together. Every netlist is written by hand, its repeated
parts (a flop, a gate, a pump leg) as small subcircuits named after the block. The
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

Every figure below comes from `.ci/run` in a fresh clone at commit 4b7707a (started on 2026-12-22
at 19:41 UTC, empty HOME, 8 cores), from the named bench of `signoff run` on `signoff/grulock.toml`,
unless it names another run. The five corners are those of the specification's lock: tt (1.8 V,
27 C), ss (1.71 V, 105 C, high passives), ff (1.89 V, -40 C, low passives), and ss_lowrc and
ff_hot (ss and ff at 1.71 V and 105 C with low passives, where a constant-gm current through a kit
resistor gives its highest voltage). "Schematic" means the transistor netlists in ngspice,
"extracted" the VCO's netlist extracted from its layout, and "model" the Python model with the
logic in Icarus around it.

| Row of the specification | Limit | tt | ss | ff | ss_lowrc | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| 1. PRBS7 errors over checked bits (231 bits simulated) | 0 of at least 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | schematic, VCO extracted | lane |
| 2. Inner eye at the summer output, worst over the slicer's aperture | at least 100 mV at ss and ss_lowrc | 359 mV | 401 mV | 254 mV | 171 mV | 262 mV | schematic, VCO extracted | lane |
| 3. VCO reach, lowest band's bottom, worse of -40 and 105 C | at most 560 MHz | 413 MHz | 390 MHz | 457 MHz | 533 MHz | 455 MHz | extracted VCO, `bias` and `ring_reg` schematic | vco |
| 3. VCO reach, highest band's top, worse of -40 and 105 C | at least 690 MHz | 784 MHz | 730 MHz | 872 MHz | 955 MHz | 870 MHz | as above | vco |
| 3. Least overlap of adjacent bands, -40 and 105 C | at least 0 | 53 MHz | 63 MHz | 33 MHz | 78 MHz | 35 MHz | as above | vco |
| 4. Slicer offset sigma, untrimmed, 30 mismatch samples | at most 8 mV | 4.54 mV |  |  |  |  | schematic | slicer |
| 5. CTLE boost at 625 MHz over DC | at least 7 dB | 10.0 dB | 11.1 dB | 8.4 dB | 8.3 dB in the bench, unmet with the lane's bias and pads (pending) | 8.4 dB in the bench, lower with the lane's bias and pads | schematic, `ctle` bench with an ideal 20 uA bias and a 1.0 V input common mode | ctle |
| 6. Differential return loss, 50 to 625 MHz | below -12 dB | -28.6 dB | -20.1 dB | -21.5 dB | -23.9 dB | -24.3 dB | schematic | rx_input |
| 7. Band search and lock, worse of data 10% fast and slow | under 40 us | 18.3 us | 22.3 us | 18.5 us | 17.3 us | 18.4 us | model, band curves from the extracted VCO | model |
| 8. Ramp: errors over checked bits, band changes, losses of lock | 0 of at least 3.75 million, 0, 0 | 0 of 3.775 M, 0, 0 | 0 of 3.775 M, 0, 0 | 0 of 3.775 M, 0, 0 | 0 of 3.775 M, 0, 0 | 0 of 3.775 M, 0, 0 | model estimate (below) | model |
| Model against the lane's eye, read at the lane's own sampling instants | within 20% at ss and ss_lowrc | 3.2% | 5.8% | 2.0% | 16.8% | 1.5% | model and schematic, VCO extracted | lane |
| Logic bench: failed cases, cases, cases flagged | 0, at least 4, at least 1 | 0, 49, 18 |  |  |  |  | RTL in Icarus around the model | logic |
| Outputs unknown after reset | 0 | 0 |  |  |  |  | RTL in Icarus | logic_reset |
| Logic routed and timed by the OpenROAD flow: route violations, and setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 | 0, at least 0 ns | 0; setup 0.099 and hold 0.284 ns slow; setup 1.798 and hold 0.097 ns fast | | | | | OpenROAD flow, routed | flow |
| The flow's derate, clk_core and clk_word periods | at least 5%, at most 12.8 and 6.4 ns | 5%, 7.2 ns, 3.6 ns | | | | | SDC as the timer read it | flow |
| Energy per bit (stretch) | at most 40 pJ at tt | 15.0 pJ | 13.5 pJ | 17.1 pJ | 17.9 pJ | 18.7 pJ | schematic, VCO extracted | lane |
| Model BER estimate (stretch) | 1e-12 | below 1e-30 | below 1e-30 | below 1e-30 | below 1e-30 | below 1e-30 | model estimate, floored at 1e-30 | model |

The project's own rows:

| Row | Limit | tt | ss | ff | ss_lowrc | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Frequency detector pull, net up events per 1000 bits, data 5% and 20% fast and slow | at least 12.5 with the right sign | +45.6, -49.5, +61.0, -68.5 | +45.7, -41.9, +61.0, -72.4 | +45.6, -49.4, +57.0, -49.4 | +45.7, -45.7, +60.9, -64.8 | +41.9, -49.4, +57.0, -68.5 | schematic | fd_pull |
| Deserialiser words out of place, of 6 | 0 | 0 | 0 | 0 | 0 | 0 | schematic | deser |
| VCO drift from 27 to 105 C | at most 6% | 0.80% | 2.39% | 0.35% | 1.95% | 0.37% | extracted VCO | vco_drift |
| VCO drift, 105 C against -40 C with the supply 5% apart | at most 10% | 1.41% | 2.56% | 3.79% | 1.81% | 3.92% | extracted VCO | vco_drift |
| VCO shift for a 5% supply step | at most 1% | 0.17% | 0.28% | 0.14% | 0.48% | 0.39% | extracted VCO | vco_drift |
| Bias current 1 us after a 1 us supply ramp, worse of -40 and 105 C | at least 12 uA | 18.6 uA | 15.6 uA | 23.2 uA | 23.9 uA | 22.5 uA | schematic | bias |
| Ring rail's dropout margin below 1.71 V (sensitivity to vdd reaching 0.25) | at least 0 | 60.2 mV | 93.0 mV | 15.9 mV | 30.4 mV | 15.9 mV | schematic, VCO extracted | ring_reg |
| Ring rail from -40 to 105 C | within 25 mV | 17.5 mV | 21.4 mV | 38.5 mV, unmet (pending) | 19.5 mV | 22.3 mV | schematic, VCO extracted | ring_reg |
| Ring rail 500 ns after a 1 us supply ramp, against its level | within 10 mV | 0.16 mV | 0.21 mV | 0.25 mV | 0.16 mV | 0.23 mV | schematic, VCO extracted | ring_reg |
| Ring rail's settling to 1 mV after a band change between 0 and 7 | at most 280 ns | 133 ns | 166 ns | 106 ns | 149 ns | 142 ns | schematic, VCO extracted | ring_reg |
| Ring rail's phase margin, worse of band 0 below the low clamp and band 7 above the high clamp | at least 45 deg | 67.4 deg | 76.3 deg | 64.7 deg | 74.7 deg | 82.5 deg | schematic rail, VCO extracted | ring_reg_loop |
| Band search and lock at tt alone, the DQFD fault's row | under 40 us | 18.3 us |  |  |  |  | model | model |
| ck4 against half a period after ck0 | within 10 ps | +1.7 ps | +1.9 ps | -1.8 ps | -1.1 ps | -2.2 ps | schematic, VCO extracted | lane |
| ck6 against half a period after ck2 | within 10 ps | 0.0 ps | +2.4 ps | -3.1 ps | -0.4 ps | -3.2 ps | schematic, VCO extracted | lane |
| Edges' lead, ck2 before a quarter period after ck0 | 45 to 75 ps (design 60 ps) | 60.9 ps | 71.1 ps | 54.4 ps | 70.9 ps | 57.0 ps | schematic, VCO extracted | lane |
| ck6 before three quarters of a period after ck0 | 45 to 75 ps (design 60 ps) | 60.8 ps | 68.8 ps | 57.5 ps | 71.3 ps | 60.2 ps | schematic, VCO extracted | lane |

The drawn VCO's own configuration, `signoff/vco.toml`, passed DRC, LVS and extraction in the same
run, its layout fault was caught, and it ended `SIGNOFF PASS`. Its one row, the highest band's top
on the extracted VCO fed by the schematic `bias` and `ring_reg` that its deck includes, read 730 MHz
at its worst (ss, -40 C) against 690 MHz.

`.ci/run` passed: 612 tests passed with 1 listed miss. `signoff/grulock.toml` ended `SIGNOFF
OPEN`, its one failed item, the rail's span at ff (38.5 mV against 25 mV), being on the pending
list, and `signoff/vco.toml` ended `SIGNOFF PASS`. All four faults were caught, the frequency
detector's on `lock_time_tt`.

The release bars were applied on 2026-12-22 to the design of commit 4b7707a (`signoff run
--release`, outside CI, with the docs edited after that commit). `signoff/vco.toml` ended
`SIGNOFF PASS`. `signoff/grulock.toml` (started at 20:14 UTC, 45 minutes beside two lane runs) ended
`SIGNOFF OPEN`, with every figure equal to the fresh-clone run above. Its one open item is the ring
rail's span at ff, which its row marks out of reach with the records of five attempts
(`doc/attempts/ring_reg_span/`). Every other row is met. The pending list also holds three entries
that are no row of a configuration: CI's 30-minute aim (`ci-time`), the edges' lead at slow and
cold, a crossing outside the five corners (`crossed-edge-lead`), and the CTLE's boost at ss_lowrc
with the lane's own bias and pad common mode (`ctle-boost-lane`).

At tt the lane was handed band 4, tap -2 and threshold 22 with C1 at 0.780 V, at ss band 5, tap
-2, threshold 25 and 0.900 V, at ff band 2, tap +2 (the CTLE under-equalises there), threshold 21
and 1.155 V, at ss_lowrc band 1, tap +8, threshold 16 and 0.762 V, and at ff_hot band 2, tap +5,
threshold 10 and 0.935 V. Its drawn ring started within 0.12% of the model's band curve at tt and
ff_hot, 0.06% at ss and 0.04% at ff, but 0.54% slow at ss_lowrc, beyond the 0.3% that the hand-over
aims at; the lane still locked there with no frequency detector event. The lane also printed no
frequency detector event over the checked bits and no error sample on a 0 bit at any corner, and
its deserialised words matched the slicers' decisions at every bit. The recovered clock's
time-interval error was 139, 201, 25, 185 and 152 ps peak to peak (tt, ss, ff, ss_lowrc, ff_hot)
against the phase model's 126, 146, 33, 182 and 167 ps of bang-bang dither. With low passives the
CTLE under-equalises (first post-cursors of +42.7 mV at ss_lowrc and +18.3 mV at ff_hot at its
output) and the trained tap turns positive; at ss_lowrc the odd summer's eye over the aperture
(171 mV) is the lane's least, against 331 mV for the even one, most of its fall lying before the
sampling edge. After the edge, where the slicers' kickback lands, the eye falls 5.3% at tt and at
most 4.9% elsewhere, within the design review's 15%.

The boost in row 5 is the `ctle` bench's. That bench biases the CTLE from an ideal 20 uA source,
holds both inputs at a 1.0 V common mode through 50 ohm and loads each output with 40 fF. The lane
does none of these. Its `ib_ctle` comes from the constant-gm `bias`, whose current rises when the
resistors are low, and `rx_term` sets the pads to 5/9 of vdd, which is 0.95 V at 1.71 V. A deck
outside the repository drove the CTLE as the lane does, through an AC-coupled 100 ohm port into
`rx_term`, with `bias` feeding `ib_ctle` and the lane's loads behind it. At ss_lowrc, where slow
transistors meet low passives, the larger tail current and the lower input common mode take the
split tails out of saturation, so the DC gain rises while the peak stays where it was, and the
boost fails the 7 dB row. At ff_hot, where fast transistors meet their own low passives, the boost
is lower than the bench's figure and still above 7 dB. No bench of the project reads the boost in
the lane's conditions, so no figure for them is given here, and the miss at ss_lowrc stands in the
pending list (`ctle-boost-lane`).

At ss the lane read 401 mV over the aperture (406 mV at commit 733b42b, before the clock trims),
against 455 mV in the fresh-clone runs at commits 147e076 and 5eca633, from the same idle ring
(624.31 MHz). Its bang-bang loop took another path over the settling bits (201 against 142 ps of
time-interval error), and the eye at the sampling edge fell from 566 to 539 mV. The move came with
the hand-written deserialiser, DQFD, BBPD and charge pump, which netgen shows equal to the flat
netlists they replaced: the operating point leaves their flops in other power-up states at ss
(design failures, Lane bench).

The odd half is sampled half a period after the even one: ck4 carries a clock-only dummy slicer and
a 6.3 fF MIM trim up to ck0's load, and comes within 2.2 ps of half a period after ck0. ck6 carries
a 5.6 fF MIM trim, since the drawn ring brings it out 7 to 9 ps early, and comes within 3.2 ps of
half a period after ck2. The edge clocks lead their quarter places by 54.4 to 71.3 ps against a
design value of 60 ps. The lead moves the data samples later, toward the summer's peak, because the
edge slicers watch the CTLE output, and the loop model samples with the same lead; the datasheet's
section on clock phases gives the reason for its value. At ss, -40 C and 1.71 V, a crossing that
the five corners leave out, the lead reads 80.7 ps against 75 (lane of `signoff sim` at commit
4b7707a, schematic with the VCO extracted; pending, `crossed-edge-lead`).

The model's eye for the agreement is read at the lane's own sampling instants, bit by bit over the
checked bits, at the same aperture offsets and by the same rule as the lane's eye, because the
lane's recovered clock dithers about its mean phase. Read so, the model gives 348, 378, 259, 200
and 258 mV against the lane's 359, 401, 254, 171 and 262 mV. Read at the lane's mean phase alone it
agrees within 2.6%, 12.1%, 1.8% and 3.8% at tt, ss, ff and ff_hot, but only within 64.0% at
ss_lowrc, where the odd half's eye falls steeply across the aperture and the instants matter.

The ramp is a model estimate over 3.775 million bits with the front end's noise from the `.noise`
deck at each of its temperatures and supplies (1.08, 1.24, 0.88, 1.08 and 1.06 mV rms at the summer
at the five corners themselves), 8 ps rms of random jitter on the data edges, and the loop's own
bang-bang dither. Its peak phase error was 0.21, 0.19, 0.25, 0.26 and 0.23 UI. The model's BER
estimate uses the same noise and jitter at the phase the loop settles on; it is floored at 1e-30,
where the estimate no longer means anything. The transistor lane simulates 231 bits at each corner,
so it shows no error rate below about 1 in 127; it is no BER figure.

## CI time

CI is counted in CPU, as the architecture's run budget says. The run named above took 31.4 minutes
of wall time and 230.3 CPU-minutes (`/usr/bin/time` around `.ci/run`) on a machine of 8 cores of
the faster kind the architecture mentions, with nothing else running. The budget at five corners
with the flow is 1.5 times the CPU of commit de160fe's `.ci/run` (three corners, the drawn VCO, no
flow) on the same machine. de160fe was not run again on this machine. On a machine of the same
kind, its fresh-clone run took 179 CPU-minutes on 2026-12-22 at 00:20 UTC, which makes this run
1.29 times that, against the budget's 1.5; the two kinds' runs of de160fe and of the last commits stand in the same proportion (472.9 against 179, and 611.1 against 230.3, both about 2.6), which places this machine with that one. On one machine of the slower kind, de160fe took 472.9
CPU-minutes (2026-12-22, 13:34 UTC) and commit 733b42b, with five corners and the flow, took 611.1,
also 1.29 times. On the faster machine the run of commit 5eca633 took 277.8 CPU-minutes, 1.55
times; the `model` bench's deck slots were cut after it (design failures, Model decks). The
specification's 30-minute aim for CI is missed by 1.4 minutes on this machine and by more on the
slower kind (pending, `ci-time`). Each bench's CPU below is summed over its corners, read from
`/proc` beside `signoff` by `.ci/cpu_watch.py`, beside the run budget's aims, which were set in
CPU-minutes of the faster machine of the review:

| Bench | Aim at five corners (run budget, on the machine of the review) | This run, five corners |
|---|---|---|
| `model` | 82.5 CPU-minutes | 67.6 CPU-minutes |
| `lane` | 79 | 76.1 |
| `ring_reg`, `ring_reg_loop` | 17.5 | 20.5 |
| `fd_pull` | 17.5 | 13.6 |
| `vco_drift` | 22.5, with the next row | 11.0 |
| `vco`, `deser`, `ctle`, `rx_input`, `bias` | (above) | 11.4 |
| `slicer`, `logic`, `logic_reset` | 4 | 3.9 |
| `flow` | 15 | 11.1 |
| Faults (DQFD, deserialiser at every corner, logic, layout) | 12 | 12.1 |
| The VCO's analog configuration | 1.5 | 0.9 |
| `signoff` in all, both configurations | 255 | 228.5 |

A second fresh-clone run on the same machine, of commit e19902f (2026-12-22, 21:03 UTC; since 4b7707a only docs and comments changed), printed the same figures to every digit and took 36.2 minutes and 263.1 CPU-minutes, 1.47 times the reference: the machine's CPU time scatters by about an eighth between runs, which leaves the budget little margin. The `model` bench costs 13.5 CPU-minutes a corner and the `lane` 15.2 in the first run. A fresh-clone run of commit 0c27401 on a slower machine (2026-12-23, 06:01 UTC, 8 cores of an Intel Xeon at 2.00 GHz) took 105 minutes and 720 CPU-minutes and ended `SIGNOFF FAIL`, because the lane at ff found no operating point at its hand-over there; where that happens the lane bench now holds the data buffer's outputs for the operating point (design failures, Lane, whole). A fresh-clone run of commit c8b06f6, which brought that hold, on the same machine (2026-12-23, 12:35 UTC) took 80.0 minutes and 577 CPU-minutes: the lane at ff needed the hold and met every lane row, and `signoff/grulock.toml` ended `SIGNOFF OPEN` with `ring_reg_span` its only open row. The DQFD fault reruns the
model's acquisition at tt alone.

![Summer outputs at tt](doc/eye_tt.png)

The summer outputs of the lane at tt in the fresh-clone run named above (schematic, VCO extracted), folded on
the sampling clocks, with the slicer's aperture shaded; `python doc/plots.py eye RUN_FOLDER
doc/eye_tt.png` draws them from a lane run folder.

![Training on the model at tt](doc/training_tt.png)

Tap, threshold and C1 against time in the `model` bench at tt of the fresh-clone run named above
(model with the logic in Icarus, band curves from the extracted VCO): the threshold is held at the
detect code 5 and the tap at 0 through the search, lock comes near 15 us and Track at 26.2 us (the
dashed lines), the tap trains to -2 and dithers to -3 and back, the threshold trains to code 22 and
dithers to 23, and C1 settles at 0.78 V. `python doc/plots.py training RUN_FOLDER
doc/training_tt.png` draws it.

![Model bathtub at tt](doc/bathtub_tt.png)

The model's bathtub at tt from the same run's parameters and hand-over, with the trained tap, from
crossing to crossing around the loop's sampling instant: 704 ps open at 1e-12 with the front end's
noise alone (1.1 mV rms), 501 ps with 8 ps rms of random jitter and the loop's 130 ps of dither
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
Icarus Verilog, Python 3.11 with `venv`, for the tests Verilator and Yosys (with `read_slang`), and for the logic's flow OpenROAD with its flow
scripts under `$FLOW_HOME` and KLayout. Only the last line of a `signoff` run, `SIGNOFF PASS`,
is a sign-off.

| Command | What it does |
|---|---|
| `make lane` | Builds the Python environment and the VCO's layout, and runs the lane at the typical corner: the block decks, the logic around the model, then the whole transistor lane from the logic's start with PRBS7 through the channel, 64 settling and 127 checked bits (at ss alone 9.4 minutes on 2026-12-21; at tt the transistor run alone takes about 9 minutes of one core) |
| `make test` | Builds the Python environment and runs the project's tests |
| `make flow` | Runs the logic through the stock OpenROAD flow into `build/flow`, times the routed design at the slow and fast corners and prints the `flow` bench's figures (16 minutes and 27 CPU-minutes on two cores on 2026-12-22) |

`make layout` draws the VCO into `build/layout/vco.gds` from `layout/vco.tcl` (Magic, about two
seconds), since no GDS is committed; every target that simulates the lane or a VCO bench builds it
first. `make signoff` runs every check of `signoff/grulock.toml` and then of `signoff/vco.toml`, the drawn
VCO's own configuration, at every corner, as CI does; only a run's last line `SIGNOFF PASS` is a
sign-off. Today `signoff/vco.toml` ends so, and `signoff/grulock.toml` ends `SIGNOFF OPEN` on its
pending list. `make
netlist-check` shows with netgen that each hand-written netlist (`vco`, `deser`, `dqfd`, `bbpd`
and `cp`), as it replaced its generator, equals the flat netlist the generator last wrote. netgen
compares widths, lengths and values but not junction areas, which were compared device by device
when each netlist replaced its generator.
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

## Logic flow

`flow/run.sh` (`make flow`, and the `flow` bench) runs the stock OpenROAD flow scripts under
`$FLOW_HOME` on platform sky130hd with the project's `flow/config.mk` and `flow/grulock_logic.sdc`,
from synthesis (Yosys with `read_slang`) through floorplan, placement, clock tree and routing to the
final GDS, and writes everything under `build/flow`. The flow repairs the slow and the fast corner
together. `flow/timing.tcl` then loads the final ODB with the flow's extracted SPEF in OpenROAD, one
Liberty corner at a time (ss_100C_1v60, ff_n40C_1v95, and tt_025C_1v80 for area and power), and
writes its reports to `build/flow/timing`; `flow/reports.py` reads the bench's figures from those
reports and the router's metrics, and fails on any report, section or line it cannot read. The
flow's `make lvs` is left out because it fails as installed.

In the fresh-clone run named in Results the `flow` bench took 7.3 minutes of wall time and 11.1
CPU-minutes, routed with no violation and met setup and hold at both corners (0.099 ns of setup
slack at ss_100C_1v60 the least). The datasheet's section on the logic gives the area, cells, power
and slack of that run.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `lane.sp`, which wires them |
| `layout/` | The VCO's layout script (`vco.tcl`) and its parts, drawn in Magic from the kit's device generators |
| `rtl/` | The logic: gearbox, PRBS7 checker, registers, sequencer and LMS, top `grulock_logic` |
| `flow/` | The logic's OpenROAD flow: its configuration, SDC, run script, timing script and report reader |
| `benches/` | One ngspice deck a block bench; `model.py`, `lane.py` and `vco_drift.py`, the command benches; `edge_lead.py`, the lead scan; `logic/`, the logic's closed-loop harness, its bench and reset test |
| `model/` | The channel (scikit-rf), the block decks and their readings, the loop model, the statistical eye, the measurements and the ngspice runner |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Tests of the measurements, the model, the logic, the flow's report reader and CI's time report; `tests/cases/` holds the stand-in parameters and their generator, `tests/faults/` the planted faults |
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
