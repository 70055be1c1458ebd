# Crossed corners

The five sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, passives high), ff (1.89 V,
-40 C, passives low), `ss_lowrc` (ss, 1.71 V, 105 C, passives low) and `ff_hot` (ff, 1.71 V,
105 C, passives low). The specification's ranges (1.71 to 1.89 V, -40 to 105 C junction) also hold
combinations that these corners leave out. Two of them are run here, outside CI, both at the lowest
supply and the cold end, where the corners do not reach:

| Crossing | Process | Supply | Junction | Resistors and capacitors |
|---|---|---|---|---|
| Slow and cold | ss | 1.71 V | -40 C | high |
| Fast and cold | ff | 1.71 V | -40 C | low |

Each is a corner moved with `--at`. `make crossed-corners` runs each block's shortest bench at both
(`signoff sim signoff/grulock.toml BENCH --corner ss --at temp=-40 --at vdd=1.71`, and `--corner ff`
for the second), and the lane ran at both the same way (`signoff sim signoff/grulock.toml lane
--corner ss --at temp=-40 --at vdd=1.71`).

**The runs.** The block benches ran with `make crossed-corners` at commit 3e735b8 on 2026-12-22
from 17:58 to 18:13 UTC. Its netlists differ from the final design (commit 4b7707a) only in the
lane's clock trims and in the clock loads of ck2 and ck6 in the VCO decks; the `vco` bench reads
the ring at ck0, whose load did not change, and the drawn VCO's own configuration read the same
highest band at ss and -40 C (729.913 MHz) before and after. The lane ran at each crossing with
`signoff sim` at the final design (commit 4b7707a with docs edited after it), from 20:14 to
20:40 UTC. The block benches are schematic (transistors with junction areas and estimated wire
loads). The `vco` bench and the lane simulate the drawn VCO's extracted netlist, fed by the
schematic `bias` and `ring_reg`, with the lane's clock loads. The lane first runs its block decks
and the logic on the loop model at the crossing, and starts from the band, codes and C1 that the
logic found there. So the lane at each crossing also ran the model's acquisition and training there.

## The lane

127 checked bits each, so no error rate below about 1 in 127 is shown. Figures outside a row's
limit are in bold; the rows bind at the five corners, not at these crossings.

| Figure | Row | Slow and cold | Fast and cold |
|---|---|---|---|
| Bit errors in 127 checked bits | 0 | 0 | 0 |
| Eye over the slicer's aperture | at least 100 mV (at the slow corners) | 457 mV | 246 mV |
| Model against lane, eye | at most 20% (at the slow corners) | 3.2% | 8.7% |
| ck4 against half a period after ck0 | within 10 ps | +7.0 ps | -0.5 ps |
| ck6 against half a period after ck2 | within 10 ps | +5.1 ps | -2.5 ps |
| ck2 before a quarter period after ck0 (the edges' lead) | 45 to 75 ps | **80.7 ps** | 61.4 ps |
| ck6 before three quarters of a period after ck0 | 45 to 75 ps | **75.6 ps** | 63.9 ps |
| Time-interval error, peak to peak and rms | | 121.4 ps, 34.3 ps | 125.4 ps, 35.9 ps |
| Energy per bit | at most 40 pJ | 10.2 pJ | 13.7 pJ |
| Handed over: band, tap, threshold, C1 | | 6, -7, 40, 0.688 V | 3, +3, 20, 0.765 V |
| Ring at its start against the model's band curve | | 0.36% | 0.12% |

The lane carries data at both crossings. At slow and cold the edges' lead, made of buffer delay,
reads 80.7 ps for ck2 and 75.6 ps for ck6, past the lead row's 75 ps; it stays in the pending list
(`crossed-edge-lead`). A trim on ck2 brought it to 70.9 ps in a lane at commit 3e735b8, with a
446 mV eye and every lane row met there, but cost the odd summer's eye and the model's agreement at
ss_lowrc, so it was taken out (design failures, Clock trims on the drawn ring). ck4 comes 7.0 ps
late at slow and cold, inside the row's 10 ps but outside the 5 ps that the trims hold at tt, ss
and ff, because the trim's delay grows as the buffers slow down.

## The blocks

Limits are the specification's rows. Budgets come from the architecture's budget table and the
design review.

| Testbench | Figure | Limit or budget | Slow and cold | Fast and cold |
|---|---|---|---|---|
| bias | Output current (VCO output) | | 14.3 uA (15.6 uA) | 20.6 uA (22.5 uA) |
| ctle | Boost over DC, DC gain | at least 7 dB, -3 to 0 dB | 11.4 dB, -1.0 dB | 8.4 dB, -1.7 dB |
| rx_input | Worst differential return loss, 50 to 625 MHz | at most -12 dB | -22.5 dB | -21.5 dB |
| dbuf | Delay rising, falling | 100 to 300 ps | 235 ps, 206 ps | 194 ps, 175 ps |
| dfe_summer | Tap LSB, full scale (either sign) | | 3.62 mV, 228 mV | 2.74 mV, 173 mV |
| dfe_summer | Tap settling to 90% | at most 250 ps | 140 ps | 90 ps |
| dfe_summer | Output dip after the clock edge | under 15% | 9.4% | 11.1% |
| thr_dac | Full scale, LSB | | 636 mV, 10.10 mV | 494 mV, 7.85 mV |
| slicer_timing | Clock to q for 10 mV, 200 mV | at most 350 ps | 319 ps, 249 ps | 233 ps, 192 ps |
| slicer_timing | Aperture | | 42 ps | 34 ps |
| cp | PD pump up, down at Vctrl 0.9 V | 15 uA | 14.7 uA, 14.9 uA | 14.8 uA, 15.1 uA |
| cp | FD pump up, down | 40 uA | 39.3 uA, 40.1 uA | 39.4 uA, 39.8 uA |
| cp | Narrow window on C1 | about 0.75 to 1.05 V at 1.8 V | 0.685 to 1.005 V | 0.694 to 1.006 V |
| cp | Wide window on C1 | about 0.45 to 1.35 V at 1.8 V | 0.413 to 1.292 V | 0.406 to 1.289 V |
| cp | Vctrl held by the clamps, high and low | | 1.369 V, 0.352 V | 1.369 V, 0.354 V |
| cp_pulse | Ring frequency step for one 800 ps up pulse | 2.4% | 2.59% | 1.64% |
| bbpd | Late gives up, early gives dn, no transition is quiet | all three hold | hold | hold |
| bbpd | Up share with a transition every other UI, up and dn both high | | 0.502, 5.6 ps | 0.500, 0 ps |
| dqfd | Silent window against ck2, margin from the lock point | at least 300 ps each side | -375 to +300 ps, 300 ps | -350 to +350 ps, 350 ps |
| deser | Word errors over 6 words, FD flags right | 0 | 0, yes | 0, yes |
| deser | Rank A hold margin | | 118 ps | 128 ps |
| vco | Low reach, high reach | at most 560 MHz, at least 690 MHz | 382 MHz, 730 MHz | 432 MHz, 870 MHz |
| vco | Least overlap of adjacent bands | at least 0 | 62.5 MHz | 35.4 MHz |
| vco | Band and Vctrl holding 562.5 MHz | | band 3, 0.83 V | band 2, 0.63 V |

`make crossed-corners` took 14.8 minutes and 14.3 CPU-minutes for both crossings. Each lane took
about 26 minutes of wall time, beside a whole sign-off run on the same 8 cores.

## Findings

- **The lowest band runs fast with low passives at ss.** Band 0 at 0.9 V on C1 runs at 609 and
  603 MHz at `ss_lowrc` (-40 and 105 C, `vco` bench on the drawn ring with its rail, `signoff sim`
  at commit 3e735b8), above the 598 MHz that the architecture's budget for the ladder's low end
  sets. The cause is the constant-gm current, which goes as 1/(uCox R^2): with low resistors at ss
  `bias` gives 23.9 uA to the VCO at -40 C against 15.6 uA at ss with high resistors, 1.53 times as
  much, so every tail runs faster (`bias` bench at both corners). So 562.5 MHz (data 10% slow)
  sits in band 0 at 0.64 to 0.65 V, below the narrow window's lower trip of about 0.70 V. The fine
  search then ends at the bottom of the ladder and acquires on the wide window, which the sequencer
  allows, and `ss_lowrc` has been a sign-off corner since: the model locks there within the row
  from data 10% slow, and the lane carries data there (README, Results). This closes the finding;
  the band-0 figures come from `signoff sim` of the `vco` and `bias` benches at ss_lowrc and ss on
  2026-12-22 at commit 3e735b8.
- **At fast and cold, 562.5 MHz sits in band 2 at 0.63 V**, also below the narrow window, and the
  least band overlap is 35.4 MHz against 62.5 MHz at slow and cold. The row holds the overlap
  above zero. The sequencer's fine search holds the band whose window C1 reaches, as at
  `ss_lowrc`. The model was run there only inside the lane bench (acquisition and training from
  data at the nominal rate); lock from data 10% slow was not run at this crossing.
- **The DQFD's silent window at slow and cold reaches +300 ps** and fires at +325 ps, so it meets
  the 300 ps budget with no margin at the bench's 25 ps step, as before.
- **One up pulse moves the ring 1.64% at fast and cold** against the 2.4% budget (2.59% at slow
  and cold). The ff corner gives a similar shortfall, so this is not specific to the crossing.
- **The BBPD's up and dn overlap for 5.6 ps at slow and cold**, and for 0 ps at fast and cold.

## Earlier runs

On 2026-12-20, before the ring's own rail, the ck4 dummy and the drawn VCO, each block's bench ran
at slow and cold, at ff with 105 C and 1.71 V, and at ss and ff with the passives crossed. Two
blocks failed at slow and cold then, and both were mended the same day:

- **deser:** the word register missed its setup time at slow and cold. The load pulse's NOR gate
  now has a 3.78 um PMOS stack and load_n a 3.36/1.68 um inverter. The deser rows above read 0 word
  errors at both crossings.
- **cp:** the high clamp's comparator ran out of headroom at slow and cold and let Vctrl reach
  1.664 V. Its loads are now 8/0.5 um, and the clamp holds at 1.369 V above.

ff with 105 C and 1.71 V is now the sign-off corner `ff_hot`, and ss with low passives is
`ss_lowrc`. ff with high passives (1.89 V, -40 C) was not run again.

## Not run

- `fd_pull`, `vco_drift`, `ring_reg`, `ring_reg_loop`, the slicer's offset bench (mismatch
  samples), the `model` bench's rows (lock from data 10% fast and slow, and the ramp) and the logic
  benches, at either crossing.
- Other combinations, such as tt at either end of temperature or supply, or ss at 1.89 V.
- ff with high passives, since the runs of 2026-12-20.
