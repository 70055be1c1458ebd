"""PRBS7 (x^7 + x^6 + 1) and the bench transmitter's waveform."""

import numpy as np


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 from a non-zero 7-bit seed, oldest first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    out = np.empty(n, dtype=np.int8)
    for i in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[i] = bit
    return out


def nrz_pwl(bits, bit_time, edge, amplitude, start=0.0, idle=0.0):
    """(time, value) corners of an NRZ waveform with linear edges of 0 to 100% length edge.

    Before start and after the last bit it sits at idle; a bit of 1 is +amplitude, 0 is -amplitude.
    """
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    t = [0.0, start]
    v = [idle, idle]
    prev = idle
    for i, level in enumerate(levels):
        t0 = start + i * bit_time
        if level != prev:
            if t0 > t[-1]:
                t.append(t0)
                v.append(prev)
            t.append(t0 + edge)
            v.append(level)
        prev = level
    t_end = start + len(levels) * bit_time
    t += [t_end, t_end + edge]
    v += [prev, idle]
    return np.array(t), np.array(v)
