# ============================================================================
# test_modelbench.py  Block figures from block records of known answer
# ============================================================================

import numpy as np
import pytest

from nagvara import blocks, model, modelbench

THERMAL_V = 0.025865
VOLTAGES  = {node: 1.0 for node in blocks.BIAS_NODES}


class Records:
    """Stands in for the runner: the block records are written by the test."""

    def __init__(self, folder, logs=None):
        self.folder = folder
        self.logs = logs or {}
        self.root = "/project"

    def path(self, name):
        return str(self.folder / name)

    def run(self, name, body):
        return self.logs.get(name, "")


def columns(path, scale, *signals):
    data = []
    for signal in signals:
        data += [scale, signal]
    np.savetxt(path, np.column_stack(data))


# ----------------------------------------------------------------------------
# Pair sweeps
# ----------------------------------------------------------------------------

def write_pair(folder, k, current, offset, emitter, rest=1.6e-3):
    drive = np.arange(-blocks.PAIR_SWEEP_V, blocks.PAIR_SWEEP_V + 1e-12, blocks.PAIR_STEP_V)
    share = np.linspace(-0.999999, 0.999999, 400001)
    inverse = 2 * THERMAL_V * np.arctanh(share) + emitter * current * share + offset
    output = current * np.interp(drive, inverse, share)
    # ngspice reports the current into each collector source as negative
    columns(folder / f"pair{k}.txt", drive, -(rest + output / 2), -(rest - output / 2))


def test_pair_sweep_gives_current_offset_and_emitter_resistance(tmp_path):
    for k in range(blocks.TAPS):
        write_pair(tmp_path, k, 2e-4 * (1 + k / 100), 1e-3 * (k - 7), 10.0 + k)
    current, offset, emitter = modelbench.pair_array(Records(tmp_path), THERMAL_V)
    k = np.arange(blocks.TAPS)
    assert current == pytest.approx(2e-4 * (1 + k / 100), rel=1e-3)
    assert offset == pytest.approx(1e-3 * (k - 7), abs=2e-5)
    assert emitter == pytest.approx(10.0 + k, abs=0.5)


def test_pair_sweep_with_swapped_collectors_fails(tmp_path):
    for k in range(blocks.TAPS):
        write_pair(tmp_path, k, 2e-4, 0.0, 10.0)
    data = np.loadtxt(tmp_path / "pair5.txt")
    np.savetxt(tmp_path / "pair5.txt", data[:, [0, 3, 2, 1]])
    with pytest.raises(modelbench.BenchError, match="pair 5"):
        modelbench.pair_array(Records(tmp_path), THERMAL_V)


def test_missing_pair_sweep_fails(tmp_path):
    for k in range(blocks.TAPS - 1):
        write_pair(tmp_path, k, 2e-4, 0.0, 10.0)
    with pytest.raises(modelbench.BenchError, match="pair15"):
        modelbench.pair_array(Records(tmp_path), THERMAL_V)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def staircase(start, slot, step_v, count):
    time = np.arange(0, start + count * slot, 0.25e-9)
    code = np.floor((time - start) / slot).clip(0, count - 1)
    phase = (time - start) % slot
    pins = np.where(phase < slot / 2, step_v / 2, -step_v / 2)
    return time, code, pins


def test_front_gives_offsets_and_gain_of_each_pair(tmp_path):
    time, code, pins = staircase(blocks.FRONT_START_S, blocks.FRONT_SLOT_S, blocks.STEP_V, blocks.CODES)
    spacing = 1e-3 * (1 + code)
    signals = [2.5 + pins / 2, 2.5 - pins / 2]
    for k in range(blocks.TAPS):
        # p taps follow inp with gain 1.02, n taps follow inn with gain 1
        signals += [1.7 + 1.02 * pins / 2 - k * spacing / 2, 1.7 - pins / 2 - k * spacing / 2]
    columns(tmp_path / "front.txt", time, *signals)

    offset, gain, base = modelbench.front(Records(tmp_path), VOLTAGES, 1.9)
    k = np.arange(blocks.TAPS)
    # pair k: p<k> - n<15-k> = (15 - 2k) spacing / 2
    assert offset[10] == pytest.approx((15 - 2 * k) * 11e-3 / 2, abs=1e-9)
    assert gain[0] == pytest.approx(np.full(blocks.TAPS, 1.01), rel=1e-6)
    assert base == pytest.approx(1.7 - 15 * 1e-3 / 4, abs=1e-9)


def write_ramps(folder, lag, coupling, span=blocks.RAMP_V):
    """Pins ramped as in the ramps deck, taps that lag them by lag(v), and a
    total current that moves by coupling(v) times their slope."""
    slot = blocks.ramp_slot()
    time = np.arange(0, blocks.BIAS_SETTLE_S + blocks.CODES * slot, 0.1e-9) + 0.05e-9
    into = (time - blocks.BIAS_SETTLE_S) % slot - blocks.RAMP_SETTLE_S
    slope = np.where(into < 0, 0.0, np.where(into < blocks.RAMP_S, 1, -1) * 2 * span / blocks.RAMP_S)
    pins = np.where(into < 0, -span, span - np.abs(into - blocks.RAMP_S) * 2 * span / blocks.RAMP_S)
    # p taps follow inp with gain 1.02, n taps follow inn with gain 1, each lagging by lag(v)
    seen = pins - lag(pins) * slope
    signals = [2.5 + pins / 2, 2.5 - pins / 2]
    for k in range(blocks.TAPS):
        signals += [1.7 + 1.02 * seen / 2 - k * 1e-3, 1.7 - seen / 2 - k * 1e-3]
    # ngspice reports the current into each collector source as negative
    signals.append(-3.2e-3 * (1 + coupling(pins) * slope))
    columns(folder / "ramps.txt", time, *signals)


def test_ramps_give_the_lag_of_each_pair_and_the_tail_coupling(tmp_path):
    write_ramps(tmp_path, lambda level: 300e-12 + 2e-9 * level ** 2,
                lambda level: 1e-9 * level)
    gain = np.full((blocks.CODES, blocks.TAPS), 1.01)
    lags, coupling = modelbench.front_lags(Records(tmp_path), 1.9, gain)
    expected = 300e-12 + 2e-9 * model.LAG_LEVELS_V ** 2
    assert lags == pytest.approx(np.broadcast_to(expected[None, :, None], lags.shape), abs=2e-12)
    expected = np.broadcast_to(1e-9 * model.LAG_LEVELS_V, coupling.shape)
    assert coupling == pytest.approx(expected, rel=1e-3, abs=1e-13)


def test_ramps_short_of_the_lag_levels_fail(tmp_path):
    write_ramps(tmp_path, lambda level: 300e-12 + 0 * level, lambda level: 0 * level, span=0.1)
    gain = np.full((blocks.CODES, blocks.TAPS), 1.01)
    with pytest.raises(modelbench.BenchError, match="do not span"):
        modelbench.front_lags(Records(tmp_path), 1.9, gain)


# ----------------------------------------------------------------------------
# Whole IP
# ----------------------------------------------------------------------------

def test_whole_gives_the_gain_at_every_code(tmp_path):
    time, code, pins = staircase(blocks.WAKE_S, blocks.SLOT_S, blocks.GAIN_STEP_V, blocks.CODES)
    gain = 16 * 10 ** (-code / 60)
    columns(tmp_path / "whole.txt", time, gain * pins + 0.01, pins)
    found = modelbench.whole(Records(tmp_path))
    assert found == pytest.approx(16 * 10 ** (-np.arange(blocks.CODES) / 60), rel=1e-9)


def test_whole_without_input_step_fails(tmp_path):
    time = np.arange(0, blocks.WAKE_S + blocks.CODES * blocks.SLOT_S, 0.5e-9)
    columns(tmp_path / "whole.txt", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(modelbench.BenchError, match="input step"):
        modelbench.whole(Records(tmp_path))


def test_whole_record_cut_short_fails(tmp_path):
    time = np.arange(0, blocks.WAKE_S + 10 * blocks.SLOT_S, 0.5e-9)
    pins = np.where((time - blocks.WAKE_S) % blocks.SLOT_S < blocks.SLOT_S / 2, 1e-3, -1e-3)
    columns(tmp_path / "whole.txt", time, 10 * pins, pins)
    with pytest.raises(modelbench.BenchError, match="fewer than three points"):
        modelbench.whole(Records(tmp_path))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_printed_value_must_appear_once():
    assert modelbench.printed("rest_a = 3.2e-03\n", "rest_a") == pytest.approx(3.2e-3)
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("rest_a = 1\nrest_a = 2\n", "rest_a")
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("rest_a = nothing\n", "rest_a")
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("rest_a = nan\n", "rest_a")
    with pytest.raises(modelbench.BenchError):
        modelbench.printed("rest_a = 1\n", "tail_a")


def test_bench_without_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_off_bias_core_fails():
    log = "\n".join(f"bias_{node} = {0.01 if node == 'vbt' else 1.0}" for node in blocks.BIAS_NODES)
    with pytest.raises(modelbench.BenchError, match="stayed off"):
        modelbench.bias(Records(None, {"bias": log}))

