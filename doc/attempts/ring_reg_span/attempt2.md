# Ring rail span from -40 to 105 C: attempt 2 of five

The row holds the ring rail within 25 mV from -40 to 105 C at every corner. The committed rail moves 38.5 mV at ff on band 1 at 0.9 V and 1.89 V (schematic rail, VCO extracted, `ring_reg` bench). At ff, 1.89 V and band 1 on 0.9 V the error pair's tail grows from 43 to 60 uA over temperature while the ring's current grows from 0.31 to 0.42 mA, so the one-transistor error loop's offset grows with temperature (design failures, ring_reg, Rail span and supply step, sizing attempts).

**Change.** Mirror ratio 14.

**Figure.** Band 1 moved 19.2 mV and band 7 -12.8 mV (DC operating points, ff).

**Verdict.** Not kept: band 7 sat at 1.36 V, 80 to 95 mV below band 1, so the rail then depends on the band.

More loop gain needs an error amplifier with gain and its own compensation, whose phase margin the `ring_reg_loop` bench would then have to hold above 45 degrees.
