# ============================================================================
# tone.py  Tone amplitude, harmonics and settling
# ============================================================================

import numpy as np


def _uniform(time, value):
    step = np.diff(time)
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise ValueError("samples are not evenly spaced")
    return step.mean()


# ----------------------------------------------------------------------------
# Coherent spectrum
# ----------------------------------------------------------------------------

def harmonics(time, value, frequency, count=5):
    """Peak amplitudes of the fundamental and its harmonics 2..count.

    The record must hold a whole number of periods of `frequency` and be
    evenly sampled, so each harmonic falls on one bin with no window.
    """
    step = _uniform(time, value)
    samples = len(value)
    periods = samples * step * frequency
    closed = (samples - 1) * step * frequency
    if abs(periods - round(periods)) > 1e-3 and abs(closed - round(closed)) <= 1e-3:
        # ngspice's linearize keeps both ends, so the closing sample repeats the first phase
        samples -= 1
        value = value[:samples]
        periods = closed
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"record holds {periods:.4f} periods, not a whole number")
    periods = int(round(periods))
    if samples < 2 * count * periods + 1:
        raise ValueError("too few samples for the harmonics asked")

    spectrum = np.fft.rfft(value - np.mean(value)) / samples
    return np.array([2 * abs(spectrum[order * periods]) for order in range(1, count + 1)])


def hd3_dbc(time, value, frequency):
    """Third harmonic relative to the fundamental, in dBc."""
    amplitude = harmonics(time, value, frequency, count=3)
    if amplitude[0] <= 0:
        raise ValueError("no fundamental")
    return 20 * np.log10(max(amplitude[2], 1e-300) / amplitude[0])


# ----------------------------------------------------------------------------
# Amplitude against time
# ----------------------------------------------------------------------------

def tone_amplitude(time, value, frequency):
    """Peak amplitude of a tone at `frequency` by a least-squares fit."""
    if len(time) < 4:
        raise ValueError("too few samples for a fit")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time)])
    coefficient, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(coefficient[0], coefficient[1]))


def window_amplitude(time, value, frequency, start, periods=1):
    """Tone amplitude over `periods` whole periods from `start`."""
    stop = start + periods / frequency
    sample = time[1] - time[0]
    if start < time[0] - sample or stop > time[-1] + sample:
        raise ValueError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    return tone_amplitude(time[inside], value[inside], frequency)


def settle_time(time, value, frequency, start, final, tolerance_db, step):
    """Time from `start` until the one-period amplitude stays within tolerance.

    Windows of one period slide by `step`; the answer is the end of the
    first window after which every window is within `tolerance_db` of
    `final`. A record that never settles raises.
    """
    if final <= 0:
        raise ValueError("final amplitude must be positive")
    period = 1 / frequency
    count = int(np.floor((time[-1] - start - period) / step + 1e-6)) + 1
    if count < 1:
        raise ValueError("the record ends within one period of the start")
    ends = start + period + step * np.arange(count)
    inside = []
    for end in ends:
        amplitude = window_amplitude(time, value, frequency, end - period)
        error = 20 * np.log10(max(amplitude, 1e-300) / final)
        inside.append(abs(error) <= tolerance_db)
    inside = np.array(inside)
    if not inside[-1]:
        raise ValueError("the amplitude is not within tolerance at the end of the record")
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return float(ends[first] - start)


def crossing(time, value, level, rising):
    """First time `value` crosses `level` in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        raise ValueError("no crossing of the level")
    i = index[0]
    fraction = (level - value[i]) / (value[i + 1] - value[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))
