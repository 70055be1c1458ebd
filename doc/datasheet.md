# Grulock datasheet

Grulock receives 1.25 Gb/s NRZ over a 14 dB host channel and delivers 16-bit words at 78.125 MHz
from its logic (8-bit words at 156.25 MHz from the deserialiser), with no reference clock. It runs
from one 1.8 V supply (1.71 to 1.89 V) from -40 to 105 C junction.

The block figures come from the schematic: transistor netlists with junction areas and estimated
wire loads, simulated in ngspice 45 with the SKY130 models. The VCO is the one drawn block, so every
bench that holds it, the lane included, simulates its extracted netlist (Magic, capacitance only)
with the other blocks as schematics. The training, acquisition and ramp figures come from the
model, with the logic in Icarus around it, whose band curves come from the extracted VCO. The
block figures were printed by `signoff sim signoff/grulock.toml BENCH --corner tt` on 2026-12-19
and, for the blocks changed since (dfe_summer, thr_dac, slicer, cp and deser), on 2026-12-20; the
charge pump's pulse step was printed again on 2026-12-22, with the ring on its rail. The slicer's
offset, the bias, ring_reg, ring_reg_loop and vco rows, the logic's place and route, and the lane
and model figures come from `signoff run` of `signoff/grulock.toml` and `signoff/vco.toml` in
`.ci/run` in a fresh clone on 2026-12-22 (started at 19:41 UTC, commit 4b7707a), at the five corners of the specification's lock: tt, ss
(1.71 V, 105 C, high passives), ff (1.89 V, -40 C, low passives), and ss_lowrc and ff_hot (ss and
ff at 1.71 V and 105 C with low passives).

## Lane

The lane starts from the band, codes and C1 voltage that the logic found on the model at the same
corner, and simulates 231 bits: the channel's flight, 64 settling bits, 127 checked bits and the
deserialiser's latency. The error count says nothing about rates below about 1 in 127. Figures from
the fresh-clone run named above (schematic with the VCO extracted, and model where the row says
so). The words matched the slicers' decisions at every bit at every corner. At ss_lowrc the ring started 0.54% below the model's curve,
beyond the 0.3% the hand-over aims at, and still locked with no frequency detector event.

| Figure | tt | ss | ff | ss_lowrc | ff_hot |
|---|---|---|---|---|---|
| PRBS7 errors, checked bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| Inner eye at the summer outputs, at the sampling edge (even, odd) | 403 mV, 417 mV | 539 mV, 564 mV | 261 mV, 264 mV | 375 mV, 265 mV | 284 mV, 307 mV |
| Inner eye, worst over the slicer's aperture (even, odd) | 359 mV, 396 mV | 401 mV, 483 mV | 254 mV, 257 mV | 331 mV, 171 mV | 262 mV, 291 mV |
| Fall of the eye after the sampling edge, within the aperture | 5.3% | 1.2% | 2.8% | 0.0% | 4.9% |
| Model's noiseless eye over the aperture, at the lane's own sampling instants and tap | 348 mV | 378 mV | 259 mV | 200 mV | 258 mV |
| Model's eye against the lane's at those instants (the row at ss and ss_lowrc) | 3.2% | 5.8% | 2.0% | 16.8% | 1.5% |
| Model's noiseless eye over the aperture, at the lane's mean phase, and against the lane's | 350 mV, 2.6% | 449 mV, 12.1% | 249 mV, 1.8% | 281 mV, 64.0% | 252 mV, 3.8% |
| Cursors at the CTLE output: main, first and second post-cursor | 232, -10.3, +5.0 mV | 303, -14.5, +1.7 mV | 178, +4.9, +10.0 mV | 242, +42.5, +26.3 mV | 210, +17.8, +15.7 mV |
| Cursors at the summer output with the tap | 236, +0.6, +4.5 mV | 317, +2.7, +0.1 mV | 166, +0.8, +9.4 mV | 265, +13.0, +28.9 mV | 193, -1.6, +14.3 mV |
| Start handed over: band, tap, threshold, C1 | 4, -2, 22, 0.780 V | 5, -2, 25, 0.900 V | 2, +2, 21, 1.155 V | 1, +8, 16, 0.762 V | 2, +5, 10, 0.935 V |
| Ring at the start, model's band curve there, ring while checking | 624.12, 624.90, 624.92 MHz | 624.31, 624.70, 625.19 MHz | 625.27, 625.00, 624.97 MHz | 621.22, 624.58, 625.03 MHz | 624.20, 624.98, 624.99 MHz |
| Sampling phase against the summer's peak: lane, model | -0.16 UI, -0.11 UI | -0.11 UI, -0.07 UI | -0.13 UI, -0.09 UI | -0.12 UI, -0.06 UI | -0.13 UI, -0.10 UI |
| ck4 against half a period after ck0, ck6 against half a period after ck2 | +1.7 ps, 0.0 ps | +1.9 ps, +2.4 ps | -1.8 ps, -3.1 ps | -1.1 ps, -0.4 ps | -2.2 ps, -3.2 ps |
| Edges' lead, ck2 before a quarter period after ck0 (design 60 ps) | 60.9 ps | 71.1 ps | 54.4 ps | 70.9 ps | 57.0 ps |
| ck6 before three quarters of a period after ck0 (design 60 ps) | 60.8 ps | 68.8 ps | 57.5 ps | 71.3 ps | 60.2 ps |
| Recovered clock's time-interval error, peak to peak and rms | 139 ps, 31 ps | 201 ps, 55 ps | 25 ps, 6 ps | 185 ps, 46 ps | 152 ps, 36 ps |
| Model's bang-bang dither, peak to peak | 126 ps | 146 ps | 33 ps | 182 ps | 167 ps |
| BBPD up and down over the last 16 settling bits | 3.0 UI, 4.8 UI | 3.9 UI, 4.0 UI | 4.7 UI, 2.9 UI | 5.0 UI, 2.9 UI | 4.0 UI, 3.8 UI |
| Frequency detector events while checking | 0 | 0 | 0 | 0 | 0 |
| Words against the slicers' decisions, error samples on a 0 bit | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Energy per bit over the checked bits | 15.0 pJ | 13.5 pJ | 17.1 pJ | 17.9 pJ | 18.7 pJ |

Until the data reach the pads the bench holds the tap at -1 code: on a silent line the schematic's
perfectly matched slicers decide on numerical noise, and with a zero or positive tap the DFE rings
and the BBPD pumps C1.

## Clock phases

The ring's eight buffers are equal, so each phase's place follows its load and the drawn ring's
wiring. The data pair carries equal loads: besides slicer D1, bbpd, dqfd and deser, ck4 drives a
clock-only slicer whose inputs sit on the rails and a 6.3 fF MIM trim, which together match ck0's
load of slicers D0 and ER, bbpd and deser. The dummy decides the same way every cycle and kicks back
into no signal, so the odd summer keeps its eye (a dummy error slicer on the odd summer once cost
it 134 mV at ss). The drawn ring brings ck6 out 7 to 9 ps early against ck2, so ck6 carries a
5.6 fF MIM trim of its own; a trim on ck2 would move ck6 the wrong way. The trims were sized on an
idle deck of the whole lane at tt, ss and ff (design failures, Clock trims on the drawn ring).

The edge pair comes a design value of 60 ps before its quarter places. The edge slicers watch the
CTLE output, which leads the summer, so the lead moves the data samples later in the UI, toward the
summer's peak. It is set by the edge phases' lighter loads (ck2 56.5 fF and ck6 59.6 fF against
115.2 fF on ck4 and 118.5 fF on ck0, wire and gate charge), and the loop model's phase detector
samples with the same lead. ck6 is held against its own three-quarter place by a row of its own.
A lead made of buffer delay scales with the corner: at ss, -40 C and 1.71 V, a crossing that the
five corners leave out, it reads about 81 ps against the lead row's 75 (pending, with its reason).
A trim on ck2 that took a tenth off the lead at every corner brought it to 71 ps there, but at
ss_lowrc the odd summer's eye fell to 147 mV and the model's agreement with the lane to 20.9%
against 20% (release run at commit 1a89b50, schematic with the VCO extracted), against 179 mV and
15.8% in a lane of `signoff sim` without it, so it was taken out (design failures, Clock trims on
the drawn ring). The lead at the crossing is read from a lane of `signoff sim` at commit 4b7707a
(Crossed corners).

A longer lead is a design option for a later lane. On the loop model the worst corner's eye over
the slicer's aperture is 236 mV with no lead, 258 mV at 60 ps and 279 mV at 130 ps, where it peaks
(ff, with the block decks of the fresh-clone run of 2026-12-21 at 07:07 UTC, `make edge-lead`). An
extra inverter pair ahead of ck0 and ck4 gave 100 ps at tt, 127 ps at ss and 76 ps at ff, which no
single value holds within 15 ps. An edge clock interpolated between adjacent ring phases would hold
the lead near 130 ps at every corner and gain the model about 20 mV of eye at the worst corner.

The places are read from the lane's waveforms while it checks its bits (schematic with the VCO
extracted, the same run as the lane's figures above). Before ck6's trim, ck6 came 7.2 to 8.9 ps early on the drawn VCO and within 4.2 ps on the schematic one.

| Place, read while checking | Design | tt | ss | ff | ss_lowrc | ff_hot | Row |
|---|---|---|---|---|---|---|---|
| ck4 against half a period after ck0 | 0 ps | +1.7 ps | +1.9 ps | -1.8 ps | -1.1 ps | -2.2 ps | within 10 ps |
| ck6 against half a period after ck2 | 0 ps | 0.0 ps | +2.4 ps | -3.1 ps | -0.4 ps | -3.2 ps | within 10 ps |
| ck2 before a quarter period after ck0 (the edges' lead) | 60 ps | 60.9 ps | 71.1 ps | 54.4 ps | 70.9 ps | 57.0 ps | 45 to 75 ps |
| ck6 before three quarters of a period after ck0 | 60 ps | 60.8 ps | 68.8 ps | 57.5 ps | 71.3 ps | 60.2 ps | 45 to 75 ps |

## Ring rail

The ring core, its replica bias and its band-switch drive run from `vring`, about 1.5 V, which
`ring_reg` makes from vdd. Its set point comes from a bandgap core of its own: an amplifier holds
one pnp's emitter and the top of a res_high_po resistor over eight more pnps at the same voltage,
so the core current is V_T ln 8 over that resistor, and the same current through a resistor 5.3
times as long onto a third pnp gives vref, about 1.14 V. The rail is vref over a divider of 0.80.
Since the set point is a ratio of like resistors, it no longer rises with low passives, as the
first rail (the pnp's voltage plus a constant-gm current through a resistor) did by about 70 mV.
The core has its own start-up, and `ib` only biases its amplifier. An error pair's current is
mirrored 25 times into an lvt pass device, and 50 pF of MIM on `vring` sets the loop's one dominant
pole at every band. The buffers stay on vdd. At 1.71 V and 105 C the rail sits at 1.47 V (band 7
on 1.35 V) to 1.53 V (band 0 on 0.9 V), which leaves the pass device 0.18 to 0.24 V.

The dropout margin is read against the specification's lowest supply: vdd sweeps down from 1.89 V
in 30 mV steps, and the margin is how far below 1.71 V the rail's sensitivity to vdd reaches 0.25,
the worst of band 7 on 1.35 V and band 1 on 0.9 V at -40 and 105 C. A rail already in dropout at
1.71 V reads negative. The figures come from the `ring_reg` bench, with the real VCO fed by `bias`
and the lane's clock loads as its load, in the run named under Lane (schematic with the VCO
extracted). The band steps settle without ringing at bands 0 and 7, and the bands between were
not stepped.

| Figure | tt | ss | ff | ss_lowrc | ff_hot |
|---|---|---|---|---|---|
| Rail at band 0, 0.9 V on Vctrl, at the corner | 1.497 V | 1.495 V | 1.497 V | 1.539 V | 1.517 V |
| Rail's change for a 5% supply step with a 10 ns edge, worse of up and down | 3.9 mV | 12.9 mV | 2.2 mV | 23.6 mV | 26.5 mV |
| Dropout margin below 1.71 V, sensitivity to vdd reaching 0.25 (the row: at least 0) | 60.2 mV | 93.0 mV | 15.9 mV | 30.4 mV | 15.9 mV |
| Rail from -40 to 105 C, band 7 on 1.35 V and band 1 on 0.9 V (the row: within 25 mV) | 17.5 mV | 21.4 mV | 38.5 mV | 19.5 mV | 22.3 mV |
| Rail 500 ns after a 1 us supply ramp, against its level (the row: within 10 mV) | 0.16 mV | 0.21 mV | 0.25 mV | 0.16 mV | 0.23 mV |
| Peak rail step when the band switches between 0 and 7 | 78.6 mV | 77.0 mV | 79.5 mV | 85.1 mV | 88.0 mV |
| Settling to within 1 mV after that switch (the row: at most 280 ns) | 133 ns | 166 ns | 106 ns | 149 ns | 142 ns |

The rail's feedback tap comes out of `ring_reg` as two ports, `fb` from the divider and `fbg` to the
error pair's gate, which every instance joins. The `ring_reg_loop` bench breaks the loop between
them with Tian's probe: a voltage and a current injected at the break in two AC runs from 1 kHz to
10 GHz, combined by Middlebrook's general feedback theorem. Its load is the same VCO, `bias` and
clock loads as above, at band 0 with 0.30 V on Vctrl and at band 7 with 1.55 V. Those lie outside
the charge pump's clamps at every corner (0.347 to 0.390 V and 1.354 to 1.503 V on the `cp` bench),
so they bracket the ring's lightest and heaviest loads. The ring is linearised at its balanced
point. At tt its rail current there, 0.224 mA at band 0 and 0.440 mA at band 7, came within 0.2% of
the oscillating ring's mean over 10 and 20 periods of a transient. The figures were printed by
`signoff sim signoff/grulock.toml ring_reg_loop` at each corner on 2026-12-22, and the fresh-clone
run named under Lane printed the same margins (schematic rail, VCO extracted). The loop gain is lowest at the two 1.71 V corners with low passives, where the rail
sits highest (1.55 and 1.53 V at band 0) and leaves the pass device 0.16 to 0.18 V.

| Figure | tt | ss | ff | ss_lowrc | ff_hot |
|---|---|---|---|---|---|
| Phase margin, worse of the two loads (the row: at least 45 deg) | 67.4 deg | 76.3 deg | 64.7 deg | 74.7 deg | 82.5 deg |
| Phase margin at band 0 on 0.30 V | 67.4 deg | 76.3 deg | 64.7 deg | 85.2 deg | 84.9 deg |
| Phase margin at band 7 on 1.55 V | 71.5 deg | 77.0 deg | 68.7 deg | 74.7 deg | 82.5 deg |
| Unity-gain frequency at band 0 | 7.48 MHz | 5.42 MHz | 9.92 MHz | 7.94 MHz | 7.41 MHz |
| Unity-gain frequency at band 7 | 9.43 MHz | 7.08 MHz | 12.39 MHz | 11.03 MHz | 9.72 MHz |
| Loop gain at 1 kHz, lower of the two loads | 22.8 dB | 17.9 dB | 24.0 dB | 9.9 dB | 9.8 dB |
| Ring's rail current at its balanced point, band 0 and band 7 | 0.224, 0.440 mA | 0.220, 0.433 mA | 0.228, 0.446 mA | 0.340, 0.663 mA | 0.321, 0.634 mA |

## Drawn VCO

The VCO (ring core, replica bias, band drive and buffers) is drawn in Magic from the kit's own
device generators by `layout/vco.tcl`, which `make layout` runs into `build/layout/vco.gds`. The
four delay cells and the replica sit in a row at a 40 um pitch, each with its tail and band legs
below its pairs and its loads above. The ring's eight nodes run over the cells on a bus of metal3
tracks 1 um apart, ordered so that every two neighbours are 45 degrees apart, and rise straight
into the four buffers, which sit in a row above at the same pitch. The bias part (tuning path, swing
reference, replica amplifier with its 20 by 20 um MIM, buffer bias and the three band drives) sits
at the right, its pins on the ring's rails. Every PMOS sits in an n-well of its own rail (vring or
vdd). The block passes the kit's KLayout DRC deck and Magic's full rules, and LVS against
`circuits/vco.sp`, in the fresh-clone run of `signoff run signoff/vco.toml` named under Lane.

| Figure | Value |
|---|---|
| Area (its box is 295.1 by 66.5 um) | 19,622 um2 |
| Wiring capacitance over all nets (Magic, capacitance only) | 1,478 fF |
| Wire on each ring node, from the ring row's own extraction | 28.5 to 31.7 fF, or 19 to 23 fF with each coupling to another ring node weighted by their phase difference |
| Transistors | 197 in the netlist, 315 drawn (the fingers of the larger devices apart) |

The schematic no longer carries wire loads, since the layout does, so on its own it runs far
faster than the drawn ring. Each ring node has about 20 fF of wire against the 4 fF that the
schematic once assumed, because each node must reach three of the four cells across the row (the
design failures, section "vco, drawn"). To keep the bands in place the node load caps went, the
loads grew from 3 to 4 um so that the replica loop holds the swing at ss and -40 C, and every tail
carries 12% more current (`ib_vco` from `bias` at 22.4 uA). The bands on the `vco` bench at each
corner's own supply, with the schematic from `signoff sim` on 2026-12-21 at 18:15 UTC (before the
rail's bandgap core and the wider `bias` mirrors, and not run at the two corners with low passives
at 1.71 V) and the extracted ring from the fresh-clone run named at the top:

| Corner, temperature | Lowest band's bottom, schematic, extracted | Highest band's top, schematic, extracted |
|---|---|---|
| tt, -40 C | 666 MHz, 396 MHz | 1287 MHz, 784 MHz |
| tt, 105 C | 684 MHz, 413 MHz | 1321 MHz, 805 MHz |
| ss, -40 C | 623 MHz, 382 MHz | 1161 MHz, 730 MHz |
| ss, 105 C | 624 MHz, 390 MHz | 1167 MHz, 735 MHz |
| ff, -40 C | 748 MHz, 434 MHz | 1488 MHz, 872 MHz |
| ff, 105 C | 791 MHz, 457 MHz | 1567 MHz, 915 MHz |
| ss_lowrc, -40 C | not run, 525 MHz | not run, 956 MHz |
| ss_lowrc, 105 C | not run, 533 MHz | not run, 955 MHz |
| ff_hot, -40 C | not run, 432 MHz | not run, 870 MHz |
| ff_hot, 105 C | not run, 455 MHz | not run, 910 MHz |

`signoff run signoff/vco.toml` judges the row on the highest band's top with the drawn VCO as its
one cell. Its bench's deck includes the schematics of `bias` and `ring_reg`, which signoff inlines,
so the figure is the extracted VCO with a schematic reference and rail. It runs the one point the
row reads, band 7 at 1.35 V, read 730 MHz at its worst (ss, -40 C) against 690 MHz, and the
configuration ended `SIGNOFF PASS` in the fresh-clone run named under Lane.

![The drawn VCO](vco_layout.png)

The buffers are at the top, the ring row under them with its tails at the bottom, and the bias part
at the right with the 20 um MIM at its top right (`make layout-plot`).

## Model

The model's figures at each corner come from its own block decks at that corner, with the band
curves of the extracted VCO (the `model` bench of the same fresh-clone run, which runs acquisition's decks and acquisition first, then the slicer's
aperture and training, then the ramp's decks and the ramp). The ramp and the BER are estimates with
the front end's noise from the `.noise` deck (at each of the ramp's temperatures and supplies for
the ramp), 8 ps rms of random jitter on the data edges and the loop's own dither. The ramp blends
pulse responses, tap and threshold steps, noise and pump currents taken at -40, 27 and 105 C and
at the supply that the ramp's step goes to, and band curves over that grid. The loop model's phase detector takes its edge
samples the edges' design lead of 60 ps before a quarter period after the data samples, where the
lane's edge clocks come.

| Figure | tt | ss | ff | ss_lowrc | ff_hot |
|---|---|---|---|---|---|
| Lock from data 10% fast, 10% slow | 13.6 us, 18.3 us | 7.6 us, 22.3 us | 13.8 us, 18.5 us | 16.6 us, 17.3 us | 16.4 us, 18.4 us |
| Trained tap, threshold and their room to the ends (model bench) | -2, 23; 61, 23 and 40 | -2, 24; 61, 24 and 39 | +2, 21; 61, 21 and 42 | +8, 16; 55, 16 and 47 | +5, 11; 58, 11 and 52 |
| Ramp: errors over checked bits, band changes, losses of lock | 0 of 3.775 million, 0, 0 | 0 of 3.775 million, 0, 0 | 0 of 3.775 million, 0, 0 | 0 of 3.775 million, 0, 0 | 0 of 3.775 million, 0, 0 |
| Ramp: peak phase error | 0.21 UI | 0.20 UI | 0.24 UI | 0.26 UI | 0.23 UI |
| Front-end noise at the summer at the corner itself | 1.08 mV | 1.24 mV | 0.88 mV | 1.08 mV | 1.06 mV |
| BER estimate at the loop's phase | below 1e-30 (floored) | below 1e-30 (floored) | below 1e-30 (floored) | below 1e-30 (floored) | below 1e-30 (floored) |

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| padp, padn | in | 1.0 V common mode, AC coupled at the host | Line input, 50 ohm a side |
| band0..band2 | in | CMOS, static | VCO band, band 7 the fastest |
| tap0..tap5 | in | CMOS, static | DFE tap weight, about 3.4 mV a code at the summer |
| tap_sign | in | CMOS, static | 0: the summer subtracts the tap times the previous decision; 1: it adds it (a negative tap) |
| thr0..thr5 | in | CMOS, static | Error slicer threshold, about 9.4 mV a code at the summer input |
| vc_preset, vc_narrow, fd_en | in | CMOS, static | Hold Vctrl at mid-rail, narrow window, frequency detector pump on |
| dout0..dout7 | out | CMOS, change after clk_word falls | Recovered bits, dout0 the oldest and an even (D0) decision |
| eout0..eout3 | out | CMOS | Error sample taken with dout[2i] |
| fact_up, fact_dn | out | CMOS | A frequency detector event up or down during this word |
| clk_word, clk_core | out | CMOS | ck0 divided by 4 and by 8, rising together |
| vc_hi, vc_lo | out | CMOS, asynchronous | C1 above or below the selected window |
| vdd, vss | supply | 1.8 V | |

## Blocks at tt

| Block | Figure | Value |
|---|---|---|
| rx_term | Worst differential return loss, 50 to 625 MHz, with the CTLE behind it | -28.6 dB |
| bias | Each output but `ib_vco` (12% larger), 1 us after a 1 us supply ramp, -40 and 105 C (fresh-clone run) | 17.04 uA, 24.13 uA |
| bias | Supply current, -40 and 105 C (fresh-clone run) | 173 uA, 244 uA |
| ctle | Boost at 625 MHz over DC | 10.0 dB |
| ctle | DC gain | -1.5 dB |
| ctle | Peak gain frequency | 2.37 GHz |
| ctle | Output common mode, supply current | 1.33 V, 2.65 mA |
| dfe_summer | DC gain, bandwidth with the slicers as load | 0.45 dB, 2.42 GHz |
| dfe_summer | Tap LSB, full scale, settling to 90%, either sign | 3.37 mV, 212.2 mV, 122 ps |
| dfe_summer | Dip of the output after the sampling edge, both even slicers clocked | 8.1% |
| dfe_summer | Output common mode, supply current | 1.30 V, 0.89 mA |
| thr_dac | LSB, full scale, worst DNL | 9.44 mV, 595 mV, 0.009 LSB |
| slicer | Offset sigma, 30 mismatch samples | 4.54 mV |
| slicer | Clock to q for 10 mV and 200 mV | 257 ps, 210 ps (340 ps and 263 ps at ss) |
| slicer | Aperture against the clock's midpoint, 80% of the weight | 7 to 53 ps |
| slicer | Threshold gain, supply current at 625 MHz, clock load | 0.996, 171 uA, 44 fF |
| dbuf | Delay rising and falling | 208 ps, 204 ps |
| dbuf | Supply current | 1.05 mA |
| vco | Lowest and highest frequency over all bands, -40 and 105 C, on ring_reg fed from bias with the lane's clock loads (extracted, fresh-clone run) | 396 to 805 MHz |
| vco | Least overlap of adjacent bands (extracted, fresh-clone run) | 53 MHz |
| vco | Band and Vctrl holding 562.5 MHz (-40 C, extracted, fresh-clone run) | band 2, 1.00 V |
| vco | Band and Vctrl holding 687.5 MHz (-40 C, extracted, fresh-clone run) | band 5, 1.03 V |
| vco | Drift 27 to 105 C, -40 against 105 C with 5% supply, 5% supply step (band holding 625 MHz, extracted, fresh-clone run) | 0.80%, 1.41%, 0.17% |
| vco | Frequency step for one 46.3 mV pump step (band 3 at 605 MHz, on ring_reg fed from bias, extracted, 2026-12-22) | 2.42% |
| vco | Supply current with ring_reg and bias, band 7 at 1.35 V, -40 and 105 C (extracted, fresh-clone run) | 2.68 mA, 3.66 mA |
| cp | PD pump up and down at Vctrl 0.9 V | 14.89 uA, 15.01 uA |
| cp | FD pump up and down | 39.7 uA, 40.0 uA |
| cp | Narrow window, wide window | 0.743 to 1.054 V, 0.427 to 1.353 V |
| cp | Vctrl step and settling for one 800 ps up pulse (2026-12-22) | 46.3 mV, 589 ps |
| cp | Supply current | 146 uA |
| bbpd | Late gives up, early gives dn, no transition is quiet | all three hold |
| bbpd | Up share with a transition every other UI | 0.489 |
| bbpd | Supply current | 107 uA |
| dqfd | Silent window against ck2, dbuf in front | -375 to +325 ps |
| dqfd | Margin from the lock point | 325 ps |
| dqfd + dbuf | Net up events per 1000 bits at +5%, -5%, +20%, -20% | +45.6, -49.4, +61.0, -68.5 |
| deser | Word errors over 6 words, flags right | 0, yes |
| deser | clk_word, clk_core | 156.25 MHz, 78.125 MHz |
| deser | Rank A hold margin | 137 ps |
| deser | Supply current | 0.57 mA |

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, top `grulock_logic`. It runs from the
deserialiser's clocks, so before lock it runs at whatever rate the band under search gives. The
gearbox packs two 8-bit words into the 16-bit word, a self-synchronising PRBS7 checker counts errors
on it while the lane is locked, and the sequencer runs band search, acquisition, training and
tracking as below. Its place and route in the OpenROAD flow is described at the end of this
section.

| Signal | Direction | Meaning |
|---|---|---|
| clk_word, clk_core | in | From the deserialiser, rising together |
| rst_n | in | Asserted asynchronously, released through a synchroniser in each clock domain |
| dout[7:0], eout[3:0], fact_up, fact_dn | in, clk_word | As the lane's pins |
| vc_hi, vc_lo | in, asynchronous | Through two-flop synchronisers |
| band[2:0], vc_preset, vc_narrow, fd_en | out, registered | To the lane's pins of the same names |
| tap[5:0], tap_sign, thr[5:0] | out, registered | DFE tap magnitude and sign, error threshold |
| word[15:0], word_valid, lock, cal_fail | out, clk_core | Recovered word and status |
| reg_addr[3:0], reg_wdata[31:0], reg_write, reg_rdata[31:0] | clk_core | Register port, read data one cycle after the address |

Every wait is a count of 1 us windows, and a window lasts the band's own number of clk_core cycles
(63 to 102 for bands 0 to 7, from (500 + 45 x band) MHz / 8). Coarse search steps down from band 7
while fewer than 42% of adjacent bits differ over 256 words. It judges a window only when data were
present over its first 32 words as well. A window in which data first appear is not judged and the
next one counts afresh, because the idle part of such a window toggles at about 0.5 and would hold
a band that is far too fast. Data 10% fast or slow that arrive a quarter, a half or three quarters
into the first window lock 7.8 to 19.2 us after they arrive (logic bench of 2026-12-22, stand-ins
from tt, `ff_hot` and ss at -40 C). Fine search dwells 3 us with the frequency detector's pump on
and the narrow window, steps toward the comparator that tripped, and keeps a band once C1 stays
inside with the detector quiet. Acquisition waits for two quiet windows.
Data count as present only when one adjacent pair of bits in eight differs and one even sample in
sixteen is a 1 above the error threshold, so a silent line whose slicers toggle on noise is not
taken for data. While the LMS is off (search, acquisition and the wait for data) the threshold is
held at a detect code of 5 and the tap at 0, and training starts from those codes. Code 5 lies from
43 mV (ss, -40 C) to 83 mV (`ff_hot`) at the summer, above the error slicer's offset and below the
smallest main cursor, whatever the DAC's step at the corner; a start code of 16 put the threshold
above every summer level at `ff_hot` and the lane never started. The logic bench holds a still and a
noisy idle line at +24 and -24 mV of error slicer offset on stand-ins from tt, `ff_hot` and ss at
-40 C, and none of them is taken for data. Training runs sign-sign LMS on
the signed tap and the threshold for ten windows, and Track goes on at a quarter of the rate. Two
active frequency-detector windows, or C1 outside the wide window for 1 us, declare loss of lock and
restart the search. A code held at either end for ten windows sets cal_fail and keeps the band.

A search that fails (no data, or no band kept) sets cal_fail and the search-failure bit and parks the
ring in band 0, whose clock is the slowest, to wait. The first wait lasts 2 windows. After a search
that had data throughout and still failed, the next wait is twice the last, up to 1000 windows
(about 1 ms), so a host whose rate the ladder cannot reach costs a sweep of the bands about once a
millisecond and no more. A search that ended because the data went away goes back to the first
wait, so bursts ahead of steady data do not lengthen it. After four bursts of 5 us the lane locks
17.5 to 19.5 us after the steady data (same run). Once the wait is over, a search starts from
band 7 in the first window that sees data, and register 7 counts it. An idle line does not lengthen
the wait, so a lane powered up before its host transmits locks about 17 us after the data arrive
(logic bench, case `late_data`, RTL in Icarus around the model). Lock clears cal_fail and brings the
first wait back to 2 windows.

| Address | Register | Fields |
|---|---|---|
| 0 | status | [2:0] state (0 coarse, 1 fine, 2 acquire, 3 wait for data, 4 train, 5 track), [3] lock, [4] cal_fail (write 1 to clear), [5] search failure, [6] training failure, [7] word_valid, [10:8] band |
| 1 | codes | [5:0] tap, [6] tap_sign, [13:8] thr, [18:16] band |
| 2 | overrides | enables [0] band, [1] tap, [2] thr; values [10:8] band, [21:16] tap, [22] tap_sign, [29:24] thr |
| 3 | command | [0] restart search, [1] clear counters |
| 4, 5, 6 | counters | checker errors, checked bits, declared losses of lock |
| 7 | search retries | [15:0] restarts of coarse search after a failed search, saturating; cleared by reset and by the command's bit 1 |

### Place and route

The stock OpenROAD flow places and routes the logic on sky130hd (`make flow`) and times it after
routing at the kit's slow and fast Liberty corners, one at a time, with the flow's extracted
parasitics. The logic is timed at the ring's fastest band before lock, clk_word at 3.6 ns and
clk_core at 7.2 ns, both rising at the same instant with 0.2 ns of skew between them, and with a 5%
derate early and late. The deserialiser's word arrives within 1.0 ns of clk_word, and the
asynchronous inputs are timed into their synchronisers within 1.0 ns of clk_core rather than cut.
The figures below come from the `flow` bench of `.ci/run` in the fresh clone at commit 4b7707a
(started on 2026-12-22 at 19:41 UTC), routed and timed by the OpenROAD flow.

| Figure | Value | Condition |
|---|---|---|
| Die | 260.2 x 260.2 um (67,730 um^2) | |
| Cells | 3,174 | 413 flip-flops and 544 buffers added by timing repair; tap and fill cells left out |
| Cell area | 31,224 um^2 | 47% of the core |
| Route violations | 0 | Detailed route |
| Setup slack, slow | 0.099 ns | ss_100C_1v60 |
| Hold slack, slow | 0.284 ns | ss_100C_1v60 |
| Setup slack, fast | 1.798 ns | ff_n40C_1v95 |
| Hold slack, fast | 0.097 ns | ff_n40C_1v95 |
| Power, random data | 7.98 mW | tt_025C_1v80, clocks at the locked 156.25 and 78.125 MHz, word bits at an activity of 0.5 a clk_word cycle, detector flags at 0.05, other inputs still |

The sequencer, the PRBS checker and the LMS register their word counts before they add and decide
on them, which is what closed the slow corner's setup (design failures, Logic through the flow).
The power with random data is OpenSTA's estimate from toggle densities, which counts every input
transition of an XOR as an output transition, glitches included, so it is an upper estimate.

![Routed logic](logic_layout.png)

The routed logic's five metal layers, drawn from the flow's final GDS of the same run by
`make flow-plot`.

## Channel

The host channel is the project's own scikit-rf model: 100 nF coupling at the host, 1.24 m of
FR-4 stripline, an edge connector and 25 mm of module trace, 14.0 dB loss at 625 MHz. Its pulse in
ngspice matches the FFT of its S21 within 2% at the peak and 4% of the peak at each cursor.

![Channel loss](channel_loss.png)
