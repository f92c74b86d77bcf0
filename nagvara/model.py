# ============================================================================
# model.py  Multi-tanh model of gain, HD3 and noise against code
# ============================================================================
"""Gain, HD3 and input-referred noise of Nagvara at each of the 64 codes.

The equations are those of the multi-tanh transconductor (van Lieshout,
Design of a bipolar variable gain amplifier, sections 3.1.2, 3.2.1, 3.2.4
and 3.2.6), with the terms that the block runs show to matter: the pair
offsets that the ladder taps set at each code, each pair's own current,
offset and emitter resistance, the lag of each tap behind the input pins
and the coupling of the tails to the input's slope, and the measured
transfer of the load, clamp and output followers. Every parameter is a
figure of a block run, read from a JSON file that the model bench writes.

Run as `python3 -m nagvara.model PARAMETERS.json` for a table by code.
"""

import json
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
CODES        = 64
PAIRS        = 16
OUTPUT_VPP   = 1.0
TONE_HZ      = 5e6
LAG_LEVELS   = 23
LAG_LEVELS_V = np.linspace(-0.22, 0.22, LAG_LEVELS)
HD3_SAMPLES  = 256
STEP_V       = 1e-5


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    temperature_c: float
    pair_current_a: np.ndarray      # alpha * tail current of each pair
    pair_offset_v: np.ndarray       # input at which each pair's output is zero
    pair_emitter_ohm: np.ndarray    # emitter and base resistance seen by each pair
    tap_offset_v: np.ndarray        # [code, pair] base-to-base voltage at zero input
    tap_gain: np.ndarray            # [code, pair] base-to-base voltage per pin voltage
    tap_lag_s: np.ndarray           # [code, level, pair] lag of the base-to-base voltage behind the pins
    tail_coupling_s_v: np.ndarray   # [code, level] relative change of every tail current per pin slope
    output_current_a: np.ndarray    # load table: array current ...
    output_voltage_v: np.ndarray    # ... and the differential output it gives
    ladder_p_ohm: np.ndarray        # segment resistances, p side
    ladder_n_ohm: np.ndarray        # segment resistances, n side
    base_noise_v2: float            # per pair, referred to its input
    tail_noise_a2: np.ndarray       # per pair
    load_noise_v2: float            # load and followers, at the output

    @property
    def thermal_v(self):
        return thermal_voltage(self.temperature_c)


def _array(data, key, shape):
    try:
        value = np.asarray(data[key], dtype=float)
    except KeyError:
        raise ParameterError(f"no {key} in the parameter file") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not numeric") from None
    if value.shape != shape:
        raise ParameterError(f"{key} has shape {value.shape}, {shape} expected")
    if not np.all(np.isfinite(value)):
        raise ParameterError(f"{key} holds a value that is not finite")
    return value


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path} holds no table of parameters")

    table = len(data.get("output_current_a", []))
    parameters = Parameters(
        temperature_c=float(_array(data, "temperature_c", ())),
        pair_current_a=_array(data, "pair_current_a", (PAIRS,)),
        pair_offset_v=_array(data, "pair_offset_v", (PAIRS,)),
        pair_emitter_ohm=_array(data, "pair_emitter_ohm", (PAIRS,)),
        tap_offset_v=_array(data, "tap_offset_v", (CODES, PAIRS)),
        tap_gain=_array(data, "tap_gain", (CODES, PAIRS)),
        tap_lag_s=_array(data, "tap_lag_s", (CODES, LAG_LEVELS, PAIRS)),
        tail_coupling_s_v=_array(data, "tail_coupling_s_v", (CODES, LAG_LEVELS)),
        output_current_a=_array(data, "output_current_a", (table,)),
        output_voltage_v=_array(data, "output_voltage_v", (table,)),
        ladder_p_ohm=_array(data, "ladder_p_ohm", (PAIRS - 1,)),
        ladder_n_ohm=_array(data, "ladder_n_ohm", (PAIRS - 1,)),
        base_noise_v2=float(_array(data, "base_noise_v2", ())),
        tail_noise_a2=_array(data, "tail_noise_a2", (PAIRS,)),
        load_noise_v2=float(_array(data, "load_noise_v2", ())),
    )
    check(parameters)
    return parameters


def check(parameters):
    table = len(parameters.output_current_a)
    if table < 8:
        raise ParameterError(f"the load table has {table} points, at least 8 needed")
    if np.any(np.diff(parameters.output_current_a) <= 0):
        raise ParameterError("the load table's current does not rise")
    if np.any(parameters.pair_current_a <= 0):
        raise ParameterError("a pair current is not positive")
    if np.any(parameters.pair_emitter_ohm < 0):
        raise ParameterError("an emitter resistance is negative")
    if np.any(parameters.tap_gain <= 0):
        raise ParameterError("a tap gain is not positive")
    if not -55 <= parameters.temperature_c <= 150:
        raise ParameterError(f"temperature {parameters.temperature_c} C is out of range")


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def pair_state(parameters, drive):
    """Share x of each pair's current at its base-to-base voltage `drive`.

    A pair with emitter resistance RE obeys (section 3.1.2, with RE added)
        drive - offset = 2 VT atanh(x) + RE I x,
    and its output current is I x. The right side rises with x, so the
    root is found by bisection.
    """
    drive = np.asarray(drive, dtype=float)
    target = drive - parameters.pair_offset_v
    slope = parameters.pair_emitter_ohm * parameters.pair_current_a
    low = np.full(np.broadcast(target, slope).shape, -1.0)
    high = np.full_like(low, 1.0)
    for _ in range(60):
        middle = (low + high) / 2
        with np.errstate(divide="ignore"):
            above = 2 * parameters.thermal_v * np.arctanh(middle) + slope * middle > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def array_current(parameters, code, pins_v):
    """Differential output current of the sixteen pairs (section 3.2.1)."""
    pins_v = np.asarray(pins_v, dtype=float)
    return pairs_current(parameters, code, pins_v[..., None])


def pairs_current(parameters, code, seen_v):
    """Output current when pair k sees the pin voltage seen_v[..., k]."""
    drive = parameters.tap_offset_v[code] + parameters.tap_gain[code] * seen_v
    return np.sum(parameters.pair_current_a * pair_state(parameters, drive), axis=-1)


def seen_by_pairs(parameters, code, pins_v, slope_v_s):
    """The pin voltage as each pair sees it, behind the pins by its tap's lag.

    To first order in the lag, pair k sees v - lag_k(v) dv/dt. The lag
    follows the input, since the base charge that the pairs draw from the
    taps changes as they steer.
    """
    lag = np.stack([np.interp(pins_v, LAG_LEVELS_V, parameters.tap_lag_s[code, :, pair])
                    for pair in range(PAIRS)], axis=-1)
    return pins_v[..., None] - lag * slope_v_s[..., None]


def moving_current(parameters, code, pins_v, slope_v_s):
    """Array current under an input that moves at slope_v_s.

    The pairs see the lagged taps, and every tail current moves by
    coupling(v) dv/dt relative to its rest, since the emitters couple
    into vbt, which the bias cell holds only weakly.
    """
    coupling = np.interp(pins_v, LAG_LEVELS_V, parameters.tail_coupling_s_v[code])
    seen = seen_by_pairs(parameters, code, pins_v, slope_v_s)
    return (1 + coupling * slope_v_s) * pairs_current(parameters, code, seen)


def output_voltage(parameters, current_a):
    spline = CubicSpline(parameters.output_current_a, parameters.output_voltage_v)
    inside = ((current_a >= parameters.output_current_a[0])
              & (current_a <= parameters.output_current_a[-1]))
    if not np.all(inside):
        raise ParameterError("the array current leaves the load table")
    return spline(current_a)


def transfer(parameters, code, pins_v):
    return output_voltage(parameters, array_current(parameters, code, pins_v))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gain(parameters, code):
    """Small-signal gain from the input pins to the differential output."""
    rise = transfer(parameters, code, [-STEP_V, STEP_V])
    return (rise[1] - rise[0]) / (2 * STEP_V)


def hd3(parameters, code, tone_hz=TONE_HZ):
    """HD3 in dBc of a sine at the input that gives 1 Vpp at the output.

    The taps lag the pins by some hundreds of picoseconds, most at the
    middle of the ladders and by an amount that changes as the pairs
    steer, and the tails move with the input's slope. The pairs therefore
    no longer share one input and one current, and the cancellation of
    their third harmonics that the offsets set up at DC is lost in
    proportion to the tone. Both terms are taken to first order in the
    slope. The pairs, load and followers are otherwise static, which holds
    while the output poles, near 100 MHz, leave the transfer unchanged.
    """
    phase = 2 * np.pi * np.arange(HD3_SAMPLES) / HD3_SAMPLES

    def harmonics(amplitude):
        pins = amplitude * np.sin(phase)
        slope = 2 * np.pi * tone_hz * amplitude * np.cos(phase)
        current = moving_current(parameters, code, pins, slope)
        spectrum = np.fft.rfft(output_voltage(parameters, current))
        return 2 * np.abs(spectrum[1:4]) / HD3_SAMPLES

    wanted = OUTPUT_VPP / 2
    low, high = 0.0, 4 * wanted / abs(gain(parameters, code))
    while harmonics(high)[0] < wanted:
        high *= 2
        if high > 2.0:
            raise ParameterError(f"code {code}: no input reaches {OUTPUT_VPP} Vpp at the output")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if harmonics(middle)[0] < wanted else (low, middle)
    level = harmonics((low + high) / 2)
    return 20 * np.log10(level[2] / level[0])


def noise(parameters, code):
    """Input-referred noise density in V/rtHz (section 3.2.6).

    Each pair gives the shot noise of its collectors as split by the pair,
    2qI(1 - x^2), its base noise through its transconductance and its tail
    noise through x. The ladder segments add their thermal noise to every
    tap below them. The load and the followers add theirs at the output.
    """
    thermal = 4 * CHARGE * parameters.thermal_v
    share = pair_state(parameters, parameters.tap_offset_v[code])
    slope = 1 / (2 * parameters.thermal_v / (1 - share ** 2)
                 + parameters.pair_emitter_ohm * parameters.pair_current_a)
    conductance = parameters.pair_current_a * slope

    pairs = np.sum(2 * CHARGE * parameters.pair_current_a * (1 - share ** 2)
                   + parameters.base_noise_v2 * conductance ** 2
                   + parameters.tail_noise_a2 * share ** 2)
    below_p = np.array([conductance[segment + 1:].sum() for segment in range(PAIRS - 1)])
    below_n = np.array([conductance[:PAIRS - 1 - segment].sum() for segment in range(PAIRS - 1)])
    ladder = thermal * np.sum(parameters.ladder_p_ohm * below_p ** 2
                              + parameters.ladder_n_ohm * below_n ** 2)

    zero = array_current(parameters, code, 0.0)
    spline = CubicSpline(parameters.output_current_a, parameters.output_voltage_v)
    transimpedance = spline(zero, 1)
    output = transimpedance ** 2 * (pairs + ladder) + parameters.load_noise_v2
    return np.sqrt(output) / abs(gain(parameters, code))


def table(parameters):
    """Gain in dB, HD3 in dBc and noise in nV/rtHz at every code."""
    rows = []
    for code in range(CODES):
        rows.append((code, 20 * np.log10(abs(gain(parameters, code))),
                     hd3(parameters, code), 1e9 * noise(parameters, code)))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nagvara.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        rows = table(load(argv[0]))
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"{'code':>4} {'gain_db':>9} {'hd3_dbc':>9} {'noise_nv':>9}")
    for code, gain_db, hd3_dbc, noise_nv in rows:
        print(f"{code:4d} {gain_db:9.3f} {hd3_dbc:9.2f} {noise_nv:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
