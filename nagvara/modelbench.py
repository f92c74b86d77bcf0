# ============================================================================
# modelbench.py  Block runs, the model and its comparison
# ============================================================================
"""Run as `python3 -m nagvara.modelbench` by the sign-off bench model.

The blocks are simulated at the run's corner and sample through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR. Their figures become
the model's parameter file; the model gives gain, HD3 and noise at every
code. At a corner (no seed) the whole IP is stepped through the 64 codes as
well, and the largest gain difference is printed. A failed simulation or
an unread result ends the run with a non-zero exit and no figure.
"""

import json
import os
import re
import subprocess
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from nagvara import blocks, model
from nagvara.waves import WaveError, read_wrdata

NGSPICE_MINUTES = 20
TABLE_REACH     = 1.5
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|could not be simulated")


class BenchError(RuntimeError):
    """A block run that failed or left no readable result."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, environment):
        try:
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise BenchError(f"corner value is not numeric: {error}") from None
        self.seed = environment.get("SIGNOFF_SEED", "")
        self.root = os.getcwd()

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, body, title=None):
        """Simulate one deck and return its log."""
        deck = self.path(f"{name}.sp")
        title = title or f"Nagvara model bench: {name}"
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {self.header}\n"
                         f".include {self.netlist}\n{body}\n.end\n")
        log = self.path(f"{name}.log")
        try:
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                      stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        with open(log) as handle:
            text = handle.read()
        if done.returncode != 0 or (found := FAILURE.search(text)):
            reason = found.group(0).strip() if done.returncode == 0 else f"exit {done.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
        return text


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", text)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not a number")
    return value


def read(runner, name, columns):
    try:
        return read_wrdata(runner.path(name), columns)
    except WaveError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def bias(runner):
    text = runner.run("bias", blocks.bias())
    voltages = {node: printed(text, f"bias_{node}") for node in blocks.BIAS_NODES}
    if voltages["vbt"] < 0.3:
        raise BenchError(f"the bias core stayed off (vbt = {voltages['vbt']:.3f} V)")
    return voltages


def ladder(runner):
    text = runner.run("ladder", blocks.ladder())
    resistance = {}
    for side in "pn":
        taps = np.array([printed(text, f"v({side}{k})") for k in range(blocks.TAPS)])
        resistance[side] = -np.diff(taps) / blocks.LADDER_TEST_A
    return resistance


def halves(time, signals, start, slot, window, name):
    """Means of each signal over the last `window` of both halves of every code's slot.

    Returns arrays [signal, code, half]: half 0 holds the input's positive
    step and half 1 its negative step.
    """
    def mean(begin, end, signal):
        inside = (time >= begin) & (time < end)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"fewer than three points from {begin:.4g} s in {name}")
        return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    found = np.zeros((len(signals), blocks.CODES, 2))
    for code in range(blocks.CODES):
        for half in range(2):
            end = start + code * slot + (half + 1) * slot / 2
            for index, signal in enumerate(signals):
                found[index, code, half] = mean(end - window, end, signal)
    return found


def front(runner, voltages, collector_v):
    runner.run("front", blocks.front(voltages, collector_v))
    time, signals = read(runner, "front.txt", 2 + 2 * blocks.TAPS)
    levels = halves(time, signals, blocks.FRONT_START_S, blocks.FRONT_SLOT_S,
                    blocks.FRONT_WINDOW_S, "front.txt")
    pins = levels[0] - levels[1]
    p_taps, n_taps = levels[2::2], levels[3::2]
    # pair k: QA base p<k>, QB base n<15-k>
    drive = p_taps - n_taps[::-1]
    step = pins[:, 0] - pins[:, 1]
    if np.any(np.abs(step) < blocks.STEP_V / 2):
        raise BenchError("the input step is missing from front.txt")
    offset = drive.mean(axis=2).T
    gain = ((drive[:, :, 0] - drive[:, :, 1]) / step).T
    base = float(np.mean([p_taps[:, 0, :], n_taps[:, 0, :]]))
    return offset, gain, base


def ramp_lags(time, pins, drive, total, gain):
    """Tap lags and tail coupling at the model's lag levels, at every code.

    A drive that lags by tau(v) sits at s(v) - g tau(v) dv/dt, so the rising
    and falling ramps of one code differ by g tau(v) times the difference of
    their slopes. The array's total current differs between them by its own
    share of the slope, which the model applies to every tail.
    """
    slot = blocks.ramp_slot()
    lags = np.zeros((blocks.CODES, len(model.LAG_LEVELS_V), len(drive)))
    coupling = np.zeros((blocks.CODES, len(model.LAG_LEVELS_V)))
    for code in range(blocks.CODES):
        rise = blocks.BIAS_SETTLE_S + code * slot + blocks.RAMP_SETTLE_S
        ramps = []
        for begin in (rise, rise + blocks.RAMP_S):
            inside = (time >= begin) & (time < begin + blocks.RAMP_S)
            if np.count_nonzero(inside) < 10:
                raise BenchError(f"fewer than ten points on a ramp of code {code} in ramps.txt")
            level = pins[inside]
            if np.ptp(level) < 2 * np.max(np.abs(model.LAG_LEVELS_V)):
                raise BenchError(f"the ramps of code {code} do not span the lag levels")
            order = np.argsort(level)
            slope = np.polyfit(time[inside], level, 1)[0]
            found = [np.interp(model.LAG_LEVELS_V, level[order], signal[inside][order])
                     for signal in [*drive, total]]
            ramps.append((slope, np.array(found)))
        (rising, up), (falling, down) = ramps
        lags[code] = ((down[:-1] - up[:-1]) / (gain[code][:, None] * (rising - falling))).T
        coupling[code] = (up[-1] - down[-1]) / ((up[-1] + down[-1]) / 2 * (rising - falling))
    return lags, coupling


def front_lags(runner, collector_v, gain):
    runner.run("ramps", blocks.ramps(collector_v))
    time, signals = read(runner, "ramps.txt", 3 + 2 * blocks.TAPS)
    waves = np.array(signals)
    # pair k: QA base p<k>, QB base n<15-k>
    drive = waves[2:-1:2] - waves[3:-1:2][::-1]
    return ramp_lags(time, waves[0] - waves[1], drive, waves[-1], gain)


def pair_array(runner, thermal_v):
    """Current, offset and emitter resistance of each pair from its sweep."""
    current, offset, emitter = [], [], []
    for k in range(blocks.TAPS):
        drive, (into_a, into_b) = read(runner, f"pair{k}.txt", 2)
        output = -into_a + into_b
        swing = (output[-1] - output[0]) / 2
        share = (output - (output[-1] + output[0]) / 2) / swing
        if swing <= 0 or np.any(np.diff(share) <= 0):
            raise BenchError(f"pair {k}: its output does not rise across the sweep")
        curve = CubicSpline(drive, share)
        zero = float(np.interp(0.0, share, drive))
        slope = float(curve(zero, 1))
        current.append(swing)
        offset.append(zero)
        emitter.append(1 / (slope * swing) - 2 * thermal_v / swing)
    return np.array(current), np.array(offset), np.array(emitter)


def pair_noise(text, current, offset, emitter, thermal_v):
    """Base and tail noise of the pairs from the balanced and steered runs."""
    balanced = printed(text, "balanced") ** 2
    steered = printed(text, "steered") ** 2
    share = np.tanh(-offset / (2 * thermal_v))
    conductance = current / (2 * thermal_v / (1 - share ** 2) + emitter * current)
    shot = 2 * model.CHARGE * current * (1 - share ** 2)
    base = (balanced - shot.sum()) / np.sum(conductance ** 2)
    tail = steered * current / current.sum()
    if base <= 0 or steered <= 0:
        raise BenchError("the pair noise runs give no base or tail noise")
    return base, tail


def output_path(runner, voltages, common_a, sweep_a):
    runner.run("trim", blocks.output(voltages, runner.vdd, common_a, 0.0))
    trim, (out_p, out_n, node_a, node_b) = read(runner, "trim.txt", 4)
    common = (out_p + out_n) / 2 - voltages["vcm"]
    crossing = np.nonzero(np.diff(np.sign(common)))[0]
    if len(crossing) != 1:
        raise BenchError(f"the outputs' common mode meets vcm {len(crossing)} times across the trim sweep")
    at = crossing[0]
    trim_v = float(np.interp(0.0, [common[at + 1], common[at]], [trim[at + 1], trim[at]]))
    collector_v = float(np.interp(trim_v, trim, (node_a + node_b) / 2))

    text = runner.run("output", blocks.output(voltages, runner.vdd, common_a, trim_v, sweep_a))
    current, (out_p, out_n) = read(runner, "output.txt", 2)
    noise = printed(text, "load_noise") ** 2
    return current, out_p - out_n, noise, collector_v


def whole(runner):
    """Low-frequency gain of the whole IP at every code, from the stepped transient."""
    runner.run("whole", blocks.whole(runner.root))
    time, signals = read(runner, "whole.txt", 2)
    (output, pins) = halves(time, signals, blocks.WAKE_S, blocks.SLOT_S,
                            blocks.WINDOW_S, "whole.txt")
    step = pins[:, 0] - pins[:, 1]
    if np.any(np.abs(step) < blocks.GAIN_STEP_V / 2):
        code = int(np.argmax(np.abs(step) < blocks.GAIN_STEP_V / 2))
        raise BenchError(f"code {code}: the input step is {step[code]:.3g} V, not {blocks.GAIN_STEP_V:g} V")
    return (output[:, 0] - output[:, 1]) / step


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def parameters(runner):
    thermal_v = model.thermal_voltage(runner.temperature)
    voltages = bias(runner)
    resistance = ladder(runner)

    # The tails set the array's rest current, so the bases need only sit
    # near the taps for it; the collectors then come from the load run.
    rest_deck = blocks.pairs_balanced(voltages, blocks.COMMON_V - blocks.FOLLOWER_VBE_V, voltages["vcb"])
    rest = printed(runner.run("rest", rest_deck), "rest_a")
    # The load table reaches past the array's largest current, which a
    # mismatch sample's pair currents can raise above the rest current.
    table_a, table_v, load_noise, collector_v = output_path(runner, voltages, rest / 2,
                                                            TABLE_REACH * rest)

    tap_offset, tap_gain, base_v = front(runner, voltages, collector_v)
    tap_lag, tail_coupling = front_lags(runner, collector_v, tap_gain)
    pairs_log = runner.run("pairs", blocks.pairs(voltages, base_v, collector_v))
    current, offset, emitter = pair_array(runner, thermal_v)
    base_noise, tail_noise = pair_noise(pairs_log, current, offset, emitter, thermal_v)

    return {
        "temperature_c": runner.temperature,
        "pair_current_a": current.tolist(),
        "pair_offset_v": offset.tolist(),
        "pair_emitter_ohm": emitter.tolist(),
        "tap_offset_v": tap_offset.tolist(),
        "tap_gain": tap_gain.tolist(),
        "tap_lag_s": tap_lag.tolist(),
        "tail_coupling_s_v": tail_coupling.tolist(),
        "output_current_a": table_a.tolist(),
        "output_voltage_v": table_v.tolist(),
        "ladder_p_ohm": resistance["p"].tolist(),
        "ladder_n_ohm": resistance["n"].tolist(),
        "base_noise_v2": base_noise,
        "tail_noise_a2": tail_noise.tolist(),
        "load_noise_v2": load_noise,
    }


def main():
    try:
        runner = Runner(os.environ)
        found = parameters(runner)
        path = runner.path("parameters.json")
        with open(path, "w") as handle:
            json.dump(found, handle, indent=1)
        rows = model.table(model.load(path))
        figures = {"hd3_worst_dbc": max(row[2] for row in rows),
                   "model_gain_top_db": rows[0][1],
                   "model_gain_range_db": rows[0][1] - rows[-1][1],
                   "model_noise_top_nv": rows[0][3]}
        lines = [f"{'code':>4} {'gain_db':>9} {'hd3_dbc':>9} {'noise_nv':>9} {'ip_gain_db':>10}"]
        measured = None
        if not runner.seed:
            measured = 20 * np.log10(np.abs(whole(runner)))
            figures["gain_err_db"] = float(np.max(np.abs(measured - [row[1] for row in rows])))
            figures["ip_gain_top_db"] = measured[0]
        for code, gain_db, hd3_dbc, noise_nv in rows:
            ip = f"{measured[code]:10.3f}" if measured is not None else f"{'':>10}"
            lines.append(f"{code:4d} {gain_db:9.3f} {hd3_dbc:9.2f} {noise_nv:9.3f} {ip}")
        with open(runner.path("model.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except (BenchError, model.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
