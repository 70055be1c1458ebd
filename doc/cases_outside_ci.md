# Cases outside CI

These cases are longer or rarer than a CI run can carry, so each has a make target and is run by
hand. Every figure below is from the schematic lane or from the model, as the case says, at tt,
and names the commit the case ran on. None was run again after the ring moved onto its own rail
(`ring_reg`), ck4 got its dummy load and the VCO was drawn.

## R4: the lane started off its hand-over

The lane normally starts from the model's hand-over: the band, codes and mean C1 voltage that the
logic found in Track, with the ring's ck2 edge placed on the model's sampling phase. Two make
targets start it off that state, to show that the bang-bang loop pulls it in within the 64
settling bits.

| Figure | `make lane-vctrl-offset` | `make lane-phase-offset` |
|---|---|---|
| Start | C1 handed over 1% high (0.7958 V) | the ring half a UI off the data |
| Commit | 6f9b954 | 95f1c0d |
| Ring at the start, while checking | 626.21 MHz, 624.95 MHz | 624.42 MHz, 624.61 MHz |
| Start phase of the first data crossings against ck2 and ck6 | -0.11 UI | +0.41 UI |
| BBPD up and down over the last 16 settling bits | 1.7 UI, 5.9 UI | 0.0 UI, 7.5 UI |
| PRBS7 errors, checked bits | 0 of 127 | 0 of 127 |
| Word layout errors, FD events while checking | 0, 0 | 0, 0 |
| Inner eye at the edge, worst over the aperture | 375 mV, 283 mV | 399 mV, 351 mV |
| Recovered clock's time-interval error, peak to peak and rms | 158 ps, 45 ps | 166 ps, 45 ps |

With C1 1% high the ring starts 0.2% fast and the loop brings it to within 0.01% of the data
rate before the checked bits. Started half a UI off, the loop is still pulling down over the last
settling bits, and the 127 checked bits carry no error. Neither case proves a low error rate: each
checks 127 bits.

Both ran before the model took its edge samples on the CTLE output (commit 9113cd8) and before the
bench held the tap at -1 code until the data arrive (commit 3ec7e57 holds both), and they have not
been run again since.

## R3: the supply step's edge

The ramp steps the supply by 90 mV midway with a 10 ns edge. `make ramp-edges` runs the same ramp
at tt with a sharp edge and with a 1 us edge (model with the logic in Icarus, commit c4ab65a, which
already holds the CTLE-side edge samples and the ramp's per-condition code steps and currents).
Both results below come from the separate ramp bench of the commits named. The target now runs the
whole `model` bench, acquisition and training first, and has not been run since.

| Figure | Sharp edge | 1 us edge |
|---|---|---|
| Errors, checked bits | 0 of 3.775 million | 0 of 3.775 million |
| Band changes, losses of lock | 0, 0 | 0, 0 |
| Peak phase error | 0.284 UI | 0.290 UI |
| C1 over the ramp | 0.788 to 0.862 V | 0.788 to 0.862 V |

The noise and jitter assumed are the ramp's own: the front end's noise from the `.noise` deck at
each condition and 8 ps rms of random jitter on the data edges.

## S4: locked at a temperature end near a narrow-window edge

`make ramp-temperature-ends` locks the ramp at -40 or 105 C and then crosses to the other end over
3 ms, with the supply step midway. The data rate is set so that the trained band (band 3 at tt)
holds C1 20 mV inside the low or the high edge of the narrow window (0.744 to 1.056 V at tt), and
the override register holds that band from the reset's release: mid-ladder the search would keep
the next band up, where C1 sits lower in the window. Slower data run on at the last condition until
3.75 million bits are in. Model with the logic in Icarus at tt, commit d89b16a, on the separate ramp
bench of then; the target now runs the whole `model` bench and has not been run since.

| Case | Data rate | C1 at lock (target) | C1 over the ramp | Errors, checked bits | Band changes, losses of lock | Peak phase error |
|---|---|---|---|---|---|---|
| -40 C, low edge | -3.02% | 0.763 V (0.764) | 0.700 to 0.762 V | 0 of 3.774 million | 0, 0 | 0.270 UI |
| -40 C, high edge | +8.73% | 1.038 V (1.036) | 1.013 to 1.099 V | 0 of 4.105 million | 0, 0 | 0.282 UI |
| 105 C, low edge | -1.39% | 0.761 V (0.764) | 0.750 to 0.831 V | 0 of 3.775 million | 0, 0 | 0.270 UI |
| 105 C, high edge | +7.63% | 1.035 V (1.036) | 0.990 to 1.039 V | 0 of 4.063 million | 0, 0 | 0.285 UI |

Heated from -40 C near the high edge, C1 leaves the narrow window by 43 mV and stays well inside
the wide one (0.444 to 1.356 V), so no loss of lock is declared.
