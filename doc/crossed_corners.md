# Crossed corners

The three sign-off corners move process, supply and temperature together. The ss corner runs at 1.71
V and 105 C with the kit's resistors and capacitors high, and the ff corner runs at 1.89 V and -40 C
with both low. The specification's ranges (1.71 to 1.89 V, -40 to 105 C junction) also hold
combinations that these corners leave out. On 2026-12-20 we ran each block's shortest testbench once
at four of them, outside CI. The netlists were the schematics (transistors with junction areas and
estimated wire loads), so all figures here are schematic figures. They predate the ring's own rail
(`ring_reg`), the ck4 dummy and the drawn VCO, and have not been run again since.

| Crossing | Process | Supply | Junction | Resistors and capacitors |
|---|---|---|---|---|
| Slow and cold | ss | 1.71 V | -40 C | high |
| Fast and hot at low supply | ff | 1.71 V | 105 C | low |
| ss_rclow | ss | 1.71 V | 105 C | low |
| ff_rchigh | ff | 1.89 V | -40 C | high |

The first two crossings are the ss and ff corners moved with `--at`, for example `signoff sim
signoff/grulock.toml deser --corner ss --at temp=-40 --at vdd=1.71`. The last two need corners of
their own, so they were run from a scratch configuration that holds the project's cells and benches,
the rows quoted below and these two corners (`res` and `cap` both `low` or both `high`). The `bias`
and `vco` rows sweep -40 and 105 C themselves, so at ss_rclow and ff_rchigh those two benches ran at
both temperatures. At the slow and cold crossing they repeat the -40 C point that the ss corner's
rows already reach. The `bbpd`, `deser` and `slicer` cells contain no kit resistor or capacitor, so
at ss_rclow and ff_rchigh their benches give the ss and ff corners' figures. We checked this for
`bbpd`, whose load includes the `cp` cell: its runs at ss and ff agree with these apart from leakage
ratios below 1e-5.

All blocks ran on netlists identical to those of commit 5885c6c. The `dfe_summer`, `thr_dac` and
`slicer_timing` benches ran last, from 16:17 to 16:24 UTC, and `git diff --stat circuits` printed
nothing both before and after them.

## Results

Limits are the specification's rows. Budgets come from the architecture's budget table and the
design review. Figures that fail are in bold.

| Testbench | Figure | Limit or budget | Slow and cold | Fast and hot, 1.71 V | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| bias | VCO bias 1 us after a 1 us supply ramp | at least 12 uA | 14.0 uA | 28.3 uA | 21.0 uA at -40 C, 29.5 uA at 105 C | 13.7 uA at -40 C, 19.1 uA at 105 C |
| ctle | Boost at 625 MHz over DC | at least 7 dB | 11.4 dB | 8.4 dB | 8.3 dB | 11.6 dB |
| ctle | DC gain | -3 to 0 dB | -1.0 dB | -2.0 dB | -1.8 dB | -1.3 dB |
| rx_input | Worst differential return loss, 50 to 625 MHz | at most -12 dB | -22.5 dB | -24.3 dB | -23.9 dB | -22.4 dB |
| dbuf | Delay rising, falling | 100 to 300 ps | 235 ps, 206 ps | 190 ps, 204 ps | 227 ps, 228 ps | 178 ps, 177 ps |
| dfe_summer | Tap LSB, full scale (either sign) | | 3.62 mV, 228 mV | 2.94 mV, 185 mV | 2.94 mV, 185 mV | 3.70 mV, 233 mV |
| dfe_summer | Tap settling to 90% | at most 250 ps | 140 ps | 102 ps | 114 ps | 126 ps |
| dfe_summer | Output dip after the clock edge | under 15% | 9.4% | 6.0% | 5.3% | 13.2% |
| thr_dac | Full scale, LSB | at least 433 mV (4/3 of 325 mV) | 636 mV, 10.10 mV | 533 mV, 8.46 mV | 520 mV, 8.26 mV | 667 mV, 10.59 mV |
| thr_dac | Common mode, and its distance from the summer's | | 1.179 V, 0.4 mV | 1.266 V, 9.5 mV | 1.276 V, 0.1 mV | 1.331 V, 3.4 mV |
| slicer_timing | Clock to q for 10 mV, 200 mV | at most 350 ps | 319 ps, 249 ps | 260 ps, 207 ps | 340 ps, 263 ps | 200 ps, 167 ps |
| slicer_timing | Threshold gain | | 1.004 | 0.996 | 0.996 | 1.026 |
| cp | PD pump up, down at Vctrl 0.9 V | 15 uA | 14.7 uA, 14.9 uA | 14.9 uA, 15.1 uA | 14.8 uA, 15.0 uA | 15.0 uA, 15.1 uA |
| cp | FD pump up, down | 40 uA | 39.3 uA, 40.1 uA | 39.7 uA, 39.9 uA | 39.5 uA, 40.1 uA | 39.8 uA, 39.9 uA |
| cp | Narrow window on C1 | about 0.75 to 1.05 V at 1.8 V | 0.685 to 1.006 V | 0.706 to 1.001 V | 0.705 to 1.001 V | 0.778 to 1.106 V |
| cp | Wide window on C1 | about 0.45 to 1.35 V at 1.8 V | 0.413 to 1.300 V | 0.404 to 1.291 V | 0.403 to 1.293 V | 0.460 to 1.425 V |
| cp | Vctrl held by the clamps, high and low | 1.425 and 0.375 V at 1.8 V, scaled with the supply | **1.664 V**, 0.363 V | 1.357 V, 0.351 V | 1.360 V, 0.352 V | 1.516 V, 0.388 V |
| cp_pulse | Vctrl step, ring frequency step for one 800 ps up pulse | 2.4% | 48.5 mV, 2.70% | 47.1 mV, 2.22% | 45.4 mV, 2.44% | 50.4 mV, 1.79% |
| bbpd | Late gives up, early gives dn, no transition is quiet | all three hold | hold | hold | hold | hold |
| bbpd | Up share with a transition every other UI, up and dn both high | | 0.502, 5.6 ps | 0.482, 0 ps | 0.471, 0 ps | 0.496, 0 ps |
| dqfd | Silent window against ck2, margin from the lock point | at least 300 ps each side | -375 to +300 ps, 300 ps | -375 to +350 ps, 350 ps | -400 to +325 ps, 325 ps | -350 to +325 ps, 325 ps |
| deser | Word errors over 6 words, FD flags right | 0 | **6**, **no** | 0, yes | 0, yes | 0, yes |
| deser | Rank A hold margin | | 118 ps | 141 ps | 159 ps | 130 ps |
| vco | Low reach, high reach | at most 560 MHz, at least 690 MHz | 391 MHz, 770 MHz | 498 MHz, 1026 MHz | 538 MHz, 985 MHz | 368 MHz, 738 MHz |
| vco | Least overlap of adjacent bands | at least 0 | 104 MHz | 111 MHz | 134 MHz | 67 MHz |
| vco | Band 0 at 0.9 V on Vctrl | 598 MHz or below | 474 MHz | 577 MHz | **626 MHz, 617 MHz** | 410 MHz, 432 MHz |
| vco | Band and Vctrl holding 562.5 MHz | inside the narrow window | band 2, 0.95 V | band 0, 0.83 V | **band 0, 0.70 V and 0.65 V** | band 4, 0.82 V and band 3, 0.92 V |
| fd_pull | Net up events per 1000 bits at +5%, -5%, +20%, -20% | at least 12.5, with the right sign | +45.1, -37.6, +60.1, -67.5 | +41.9, -49.4, +57.0, -68.5 | not run | not run |

Where a crossing ran at both temperatures, the table gives the worse of the two for the VCO's reach
and overlap, and both values otherwise (-40 C first). The threshold full scale is compared with the
largest main cursor known (325 mV at ss, from the design review's finding L2), because the model was
not run at these crossings. The slicer's threshold gain is close to 1, so the DAC's full scale is
what the error slicer sees.

## Failures

**deser, slow and cold.** Every checked word came out as zeros with wrong FD flags, and with an 80
ps clock to q three of six words were wrong. The word register misses its setup time. The load pulse
is decoded from the counter as NOR(b1_q, b0_n) through a stack of two 1.26 um PMOS into 34 gates,
and load_n follows through a 1.68/0.84 um inverter. At ss, -40 C and 1.71 V, load_n crosses mid-rail
1.10 ns after the c0 edge that moved the counter, only 0.50 ns before the capture edge. The
minimum-size mux and master pass gates then charge the master node to 1.01 V of 1.71 V by the time
c0b falls, and the keeper pulls it back to 0. The same block holds at the other three crossings and
at ss and 105 C. We propose a 3.78 um PMOS stack in the NOR and a 3.36/1.68 um load_n inverter. In a
scratch copy this gave 0 word errors and right flags at slow and cold and at ff_rchigh, with the
rank A hold margin unchanged (118 ps and 130 ps). The netlist was then written by a generator,
so the change belonged there, and the `deser` bench had to be rerun at tt, ss and ff.

**cp, slow and cold.** With the FD pump held up, Vctrl settled at 1.664 V (peak 1.681 V) against the
high clamp's reference of 1.354 V. Both high comparators (clamp and window) are NMOS pairs with PMOS
diode loads of 2/0.5 um. At ss and -40 C a load needs about 1.19 V of source-gate voltage, so its
drain sits at 0.52 V while the pair's sources sit at 0.49 to 0.52 V for a 1.35 V input. The input
pair is deep in triode, the comparator's output only swings from 0.52 to 0.84 V (about the next
inverter's threshold), and the clamp chatters instead of stopping the up leg. The window's high
comparator, with the same devices, still trips at 1.300 V against its 1.283 V reference. We propose
8/0.5 um loads for both high comparators (Mh3, Mh4, Mc3, Mc4). In a scratch copy the clamp then held
Vctrl at 1.368 V (peak 1.485 V) at slow and cold and at 1.505 V at ff_rchigh, and the window trips
moved by 8 mV or less. The netlist was then written by a generator. Note that the `vco` bench
sweeps Vctrl from 0.45 to 1.35 V only, so the ring has not been simulated at 1.66 V.

**vco band 0, ss_rclow.** No row fails (the low reach is 538 MHz against 560 MHz), but band 0 at 0.9
V runs at 626 and 617 MHz, above the 598 MHz that the architecture's budget for the VCO's ends sets
at ff and -40 C. The ff corner itself gives 563 and 588 MHz. So 562.5 MHz (data 10% slow) needs 0.70
V on C1 at -40 C and 0.65 V at 105 C, at or below the narrow window's lower trip of 0.705 V. The
fine search then ends at the bottom of the ladder and acquires on the wide window, which the
sequencer allows, so the lane should still lock there. We have not found why the ring's low end is
faster with slow transistors and low passives than at the ff corner. The bias current there (21.0
and 29.5 uA) is close to the 28.3 uA of ff at 105 C and 1.71 V. The band ladder's low end should be
set from this crossing as well as from ff and -40 C.

## Fixes

Both proposed fixes went into the generators and their netlists the same day, and the `deser` and
`cp` benches were run again on the fixed schematics at tt, ss, ff and slow and cold (`signoff sim
signoff/grulock.toml deser --corner ss --at temp=-40 --at vdd=1.71` and the like):

| Testbench | Figure | tt | ss | ff | Slow and cold |
|---|---|---|---|---|---|
| deser | Word errors over 6 words, FD flags right | 0, yes | 0, yes | 0, yes | 0, yes |
| deser | Rank A hold margin | 137 ps | 159 ps | 130 ps | 118 ps |
| cp | Vctrl held by the high clamp | 1.430 V | 1.356 V | (see below) | 1.369 V |
| cp | Narrow window on C1 | 0.743 to 1.054 V | 0.706 to 1.005 V | | 0.685 to 1.005 V |

The fast and hot crossing and the passives' crossings were not run again after the fixes. `make
crossed-corners` reruns the first two crossings for every block's shortest bench.

## Smaller findings

- The DQFD's silent window at slow and cold reaches +300 ps and fires at +325 ps, so it meets the
  300 ps budget with no margin at the bench's 25 ps step.
- The slicer's 340 ps clock to q at ss_rclow is the ss corner's own figure (the slicer has no kit
  passives), 10 ps inside the 350 ps budget.
- The BBPD's up and dn outputs overlap for 5.6 ps at slow and cold, and for 0 ps elsewhere.
- The threshold DAC's common mode sits 9.5 mV above the summer's at ff, 105 C and 1.71 V. At the
  other crossings the two agree within 3.4 mV.
- One up pulse moves the ring by 1.79% at ff_rchigh against the 2.4% budget. The ff corner itself
  gives 1.95%, so this shortfall is not specific to the crossing.

## Not run

- `fd_pull` at ss_rclow and ff_rchigh.
- The slicer's offset bench (mismatch samples), `vco_drift`, `model` (then three benches, `acquire`,
  `model` and `ramp`), `lane` and the logic benches, at any crossing. No run drew mismatch samples.
- Other combinations, such as tt at either end of temperature or supply, ss at 1.89 V, or ff at 1.71
  V and -40 C.
- The deser and cp fixes at the fast and hot crossing and at the passives' crossings.
- The ring with Vctrl above 1.35 V.
