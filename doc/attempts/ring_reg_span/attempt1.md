# Ring rail span from -40 to 105 C: attempt 1 of five

The row holds the ring rail within 25 mV from -40 to 105 C at every corner. The committed rail moves 38.5 mV at ff on band 1 at 0.9 V and 1.89 V (schematic rail, VCO extracted, `ring_reg` bench). At ff, 1.89 V and band 1 on 0.9 V the error pair's tail grows from 43 to 60 uA over temperature while the ring's current grows from 0.31 to 0.42 mA, so the one-transistor error loop's offset grows with temperature (design failures, ring_reg, Rail span and supply step, sizing attempts).

**Change.** Mirror ratio 18 (Md, Mc and Mdx at w = 22.4, against 25).

**Figure.** Band 1 moved 27.9 mV and band 7 1.2 mV from -40 to 105 C (DC operating points, ff).

**Verdict.** Unmet: the rail fell 30 to 40 mV, because M1 then needs more of the tail and so a larger offset.

More loop gain needs an error amplifier with gain and its own compensation, whose phase margin the `ring_reg_loop` bench would then have to hold above 45 degrees.
