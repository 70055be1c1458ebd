# Ring rail span from -40 to 105 C: attempt 5 of five

The row holds the ring rail within 25 mV from -40 to 105 C at every corner. The committed rail moves 38.5 mV at ff on band 1 at 0.9 V and 1.89 V (schematic rail, VCO extracted, `ring_reg` bench). At ff, 1.89 V and band 1 on 0.9 V the error pair's tail grows from 43 to 60 uA over temperature while the ring's current grows from 0.31 to 0.42 mA, so the one-transistor error loop's offset grows with temperature (design failures, ring_reg, Rail span and supply step, sizing attempts).

**Change.** Pass device at w = 600, mirror ratio 16, R2 at l = 86.

**Figure.** 21.8 mV at ff on the `ring_reg` bench (band 7 -5.7 mV), with 68.1 mV of dropout margin and a band step that settles in 137 ns.

**Verdict.** Unmet elsewhere: at tt the rail on band 7 then fell 29.8 mV from -40 to 105 C (4.5 mV before), and `vco_drift` read 1.32% for a 5% supply step at ss_lowrc against 1%.

More loop gain needs an error amplifier with gain and its own compensation, whose phase margin the `ring_reg_loop` bench would then have to hold above 45 degrees.
