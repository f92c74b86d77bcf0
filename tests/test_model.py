# ============================================================================
# test_model.py  Known answers of the multi-tanh model
# ============================================================================

import json

import numpy as np
import pytest

from nagvara import model

TEMPERATURE_C = 27.0
LOAD_OHM      = 2000.0
PAIR_A        = 1e-3
ABSENT_A      = 1e-15


def parameters(currents, offsets, tap_offsets, emitter_ohm=0.0):
    """A parameter table with a linear load and a noiseless ladder."""
    table_a = np.linspace(-0.03, 0.03, 601)
    return model.Parameters(
        temperature_c=TEMPERATURE_C,
        pair_current_a=np.asarray(currents, dtype=float),
        pair_offset_v=np.asarray(offsets, dtype=float),
        pair_emitter_ohm=np.full(model.PAIRS, emitter_ohm),
        tap_offset_v=np.asarray(tap_offsets, dtype=float),
        tap_gain=np.ones((model.CODES, model.PAIRS)),
        tap_lag_s=np.zeros((model.CODES, model.LAG_LEVELS, model.PAIRS)),
        tail_coupling_s_v=np.zeros((model.CODES, model.LAG_LEVELS)),
        output_current_a=table_a,
        output_voltage_v=LOAD_OHM * table_a,
        ladder_p_ohm=np.zeros(model.PAIRS - 1),
        ladder_n_ohm=np.zeros(model.PAIRS - 1),
        base_noise_v2=0.0,
        tail_noise_a2=np.zeros(model.PAIRS),
        load_noise_v2=0.0,
    )


def single_pair(current):
    currents = np.full(model.PAIRS, ABSENT_A)
    currents[0] = current
    return parameters(currents, np.zeros(model.PAIRS), np.zeros((model.CODES, model.PAIRS)))


def ideal_ladder(step_v):
    """Taps of an ideal ladder: pair k sits at (2k - 15) times half the spacing."""
    spacing = step_v * (1 + np.arange(model.CODES))
    offsets = np.outer(spacing, np.arange(model.PAIRS) - (model.PAIRS - 1) / 2)
    return parameters(np.full(model.PAIRS, PAIR_A / 4), np.zeros(model.PAIRS), offsets)


# ----------------------------------------------------------------------------
# One pair against the series of tanh
# ----------------------------------------------------------------------------

def test_single_pair_hd3_matches_tanh_series():
    # tanh(x sin t): b1 = x - x^3/4 + x^5/12 - 17x^7/576, b3 = x^3/12 - x^5/24 + 17x^7/960
    def first(x):
        return x - x ** 3 / 4 + x ** 5 / 12 - 17 * x ** 7 / 576

    def third(x):
        return x ** 3 / 12 - x ** 5 / 24 + 17 * x ** 7 / 960

    table = single_pair(PAIR_A)
    wanted = model.OUTPUT_VPP / 2 / (LOAD_OHM * PAIR_A)
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if first(middle) < wanted else (low, middle)
    expected = 20 * np.log10(third(low) / first(low))

    assert model.hd3(table, 0) == pytest.approx(expected, abs=0.05)


def test_single_pair_gain_is_half_current_over_thermal_voltage():
    table = single_pair(PAIR_A)
    expected = LOAD_OHM * PAIR_A / (2 * table.thermal_v)
    assert model.gain(table, 0) == pytest.approx(expected, rel=1e-4)


def test_emitter_resistance_lowers_the_gain():
    table = single_pair(PAIR_A)
    table.pair_emitter_ohm[0] = 26.0
    expected = LOAD_OHM * PAIR_A / (2 * table.thermal_v + 26.0 * PAIR_A)
    assert model.gain(table, 0) == pytest.approx(expected, rel=1e-4)


def test_pair_offset_moves_the_zero_crossing():
    table = single_pair(PAIR_A)
    table.pair_offset_v[0] = 0.01
    assert model.array_current(table, 0, 0.01) == pytest.approx(0.0, abs=1e-9)
    assert model.array_current(table, 0, 0.0) < 0


# ----------------------------------------------------------------------------
# Sixteen pairs at zero spacing against one pair of sixteen times the current
# ----------------------------------------------------------------------------

def test_aligned_pairs_act_as_one_pair():
    aligned = parameters(np.full(model.PAIRS, PAIR_A / 16), np.zeros(model.PAIRS),
                         np.zeros((model.CODES, model.PAIRS)))
    one = single_pair(PAIR_A)
    assert model.gain(aligned, 0) == pytest.approx(model.gain(one, 0), rel=1e-9)
    assert model.hd3(aligned, 0) == pytest.approx(model.hd3(one, 0), abs=1e-6)


# ----------------------------------------------------------------------------
# Tap lags and tail coupling
# ----------------------------------------------------------------------------

def test_common_tap_lag_leaves_hd3_unchanged():
    table = ideal_ladder(1e-3)
    lagged = ideal_ladder(1e-3)
    lagged.tap_lag_s[:] = 700e-12
    assert model.hd3(lagged, 32) == pytest.approx(model.hd3(table, 32), abs=1e-6)


def test_lag_that_rises_with_level_gives_its_own_third_harmonic():
    # lag = k v^2 on v = A sin t: -k A^3 w sin^2 t cos t holds k A^3 w / 4 at 3w
    table = single_pair(PAIR_A)
    rise = 2e-9
    table.tap_lag_s[0] = rise * model.LAG_LEVELS_V[:, None] ** 2
    amplitude, omega = 0.2, 2 * np.pi * model.TONE_HZ
    phase = 2 * np.pi * np.arange(model.HD3_SAMPLES) / model.HD3_SAMPLES
    seen = model.seen_by_pairs(table, 0, amplitude * np.sin(phase),
                               omega * amplitude * np.cos(phase))[:, 0]
    spectrum = 2 * np.abs(np.fft.rfft(seen)) / model.HD3_SAMPLES
    assert spectrum[3] == pytest.approx(rise * amplitude ** 3 * omega / 4, rel=0.02)


def test_tail_coupling_scales_the_array_current_with_the_slope():
    table = ideal_ladder(1e-3)
    table.tail_coupling_s_v[5] = 4e-9 * model.LAG_LEVELS_V
    pins = np.linspace(-0.2, 0.2, 9)
    slope = np.full_like(pins, 3e6)
    ratio = model.moving_current(table, 5, pins, slope) / model.array_current(table, 5, pins)
    assert ratio == pytest.approx(1 + 4e-9 * pins * 3e6, rel=1e-9)


# ----------------------------------------------------------------------------
# Ideal ladder
# ----------------------------------------------------------------------------

def test_gain_falls_at_every_code_for_an_ideal_ladder():
    table = ideal_ladder(1e-3)
    gains = [model.gain(table, code) for code in range(model.CODES)]
    assert np.all(np.diff(gains) < 0)
    assert 20 * np.log10(gains[0] / gains[-1]) > 12


def test_noise_of_one_pair_is_its_shot_noise():
    table = single_pair(PAIR_A)
    # 2qI at balance, referred through gm = I / 2VT
    expected = np.sqrt(2 * model.CHARGE * PAIR_A) * 2 * table.thermal_v / PAIR_A
    assert model.noise(table, 0) == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def write(path, table):
    data = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
            for name, value in vars(table).items()}
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_reads_back(tmp_path):
    table = ideal_ladder(1e-3)
    again = model.load(write(tmp_path / "good.json", table))
    assert model.gain(again, 10) == pytest.approx(model.gain(table, 10))


@pytest.mark.parametrize("garble", ["not json", "truncated", "missing", "shape", "nan", "falling"])
def test_garbled_parameter_file_fails(tmp_path, garble, capsys):
    path = write(tmp_path / "table.json", ideal_ladder(1e-3))
    data = json.loads(path.read_text())
    if garble == "not json":
        path.write_text("pair_current_a = 1")
    elif garble == "truncated":
        path.write_text(path.read_text()[:200])
    else:
        if garble == "missing":
            del data["tap_gain"]
        elif garble == "shape":
            data["tap_offset_v"] = data["tap_offset_v"][:63]
        elif garble == "nan":
            data["pair_current_a"][3] = float("nan")
        elif garble == "falling":
            data["output_current_a"] = data["output_current_a"][::-1]
        path.write_text(json.dumps(data))

    with pytest.raises(model.ParameterError):
        model.load(path)
    assert model.main([str(path)]) == 1
    assert capsys.readouterr().out == ""
