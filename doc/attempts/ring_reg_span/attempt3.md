# Ring rail span from -40 to 105 C: attempt 3 of five

The row holds the ring rail within 25 mV from -40 to 105 C at every corner. The committed rail moves 38.5 mV at ff on band 1 at 0.9 V and 1.89 V (schematic rail, VCO extracted, `ring_reg` bench). At ff, 1.89 V and band 1 on 0.9 V the error pair's tail grows from 43 to 60 uA over temperature while the ring's current grows from 0.31 to 0.42 mA, so the one-transistor error loop's offset grows with temperature (design failures, ring_reg, Rail span and supply step, sizing attempts).

**Change.** Mirror ratio 18 with the set point's resistor R2 at l = 84.

**Figure.** Band 1 moved 19.5 mV and band 7 -6.9 mV (DC operating points, ff).

**Verdict.** Not kept: the R2 trim moves every corner alike, and the window of drift over the corners, from -22.3 mV (ss, band 7) to +37 mV (ff, band 1) at ratio 25, stays about 59 mV wide against the 50 mV that 25 mV either way allows.

More loop gain needs an error amplifier with gain and its own compensation, whose phase margin the `ring_reg_loop` bench would then have to hold above 45 degrees.
