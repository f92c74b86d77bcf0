# ============================================================================
# test_post.py  Bench figures from known waveforms
# ============================================================================

import numpy as np
import pytest

from nagvara.post import main

TONE_HZ = 5e6
STEP = 0.25e-9


def figures(capsys, argv):
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_hd3_figure(wrdata, capsys):
    time = np.arange(3200) * STEP
    phase = 2 * np.pi * TONE_HZ * time
    folder = wrdata("hd3.txt", time, 0.5 * np.sin(phase) + 0.005 * np.sin(3 * phase))
    result = figures(capsys, ["--dir", str(folder), "hd3"])
    assert result["hd3_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert result["out_vpp"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("vpp", [0.98, 1.02])
def test_hd3_within_3_percent_of_1_vpp_passes(wrdata, measure, vpp):
    time = np.arange(3200) * STEP
    phase = 2 * np.pi * TONE_HZ * time
    folder = wrdata("hd3.txt", time, vpp / 2 * np.sin(phase) + vpp / 200 * np.sin(3 * phase))
    result = measure(["--dir", str(folder), "hd3"])
    assert result["out_vpp"] == pytest.approx(vpp, rel=1e-4)
    assert result["hd3_dbc"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("vpp", [0.96, 1.04, 0.5, 2.0])
def test_hd3_outside_3_percent_of_1_vpp_fails(wrdata, refused, vpp):
    time = np.arange(3200) * STEP
    phase = 2 * np.pi * TONE_HZ * time
    folder = wrdata("hd3.txt", time, vpp / 2 * np.sin(phase) + vpp / 200 * np.sin(3 * phase))
    refused(["--dir", str(folder), "hd3"], "Vpp")


def test_hd3_window_skips_the_gain_run(wrdata, capsys):
    # A small, strongly distorted tone first, then the clean 1 Vpp one.
    time = np.arange(0, 1.8e-6, STEP)
    phase = 2 * np.pi * TONE_HZ * time
    early = 0.05 * np.sin(phase) + 0.005 * np.sin(3 * phase)
    late = 0.5 * np.sin(phase) + 0.0005 * np.sin(3 * phase)
    folder = wrdata("hd3.txt", time, np.where(time < 0.8e-6, early, late))
    result = figures(capsys, ["--dir", str(folder), "hd3", "--start", "1e-6"])
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert result["out_vpp"] == pytest.approx(1.0, rel=1e-4)
    assert main(["--dir", str(folder), "hd3", "--start", "0"]) == 1
    assert capsys.readouterr().out == ""


def test_hd3_window_past_the_record_fails(wrdata, capsys):
    time = np.arange(0, 1.8e-6, STEP)
    folder = wrdata("hd3.txt", time, 0.5 * np.sin(2 * np.pi * TONE_HZ * time))
    assert main(["--dir", str(folder), "hd3", "--start", "1.2e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_wake_figure_from_the_falling_pd_edge(wrdata, capsys):
    time = np.arange(0, 3e-6, STEP)
    pd = np.where(time < 0.3e-6, 3.3, 0.0)
    envelope = np.select([time < 0.3e-6, time < 0.9e-6], [0.0, 0.1], 0.3)
    folder = wrdata("wake.txt", time, envelope * np.sin(2 * np.pi * TONE_HZ * time), pd)
    result = figures(capsys, ["--dir", str(folder), "wake"])
    # The step lies 0.6 us after the edge and the window is one period long.
    assert 0.6 < result["wake_us"] <= 0.8


def test_sequence_span(wrdata, capsys):
    time = np.arange(0, 2e-6, STEP)
    envelope = np.where(time < 1e-6, 0.4, 0.1)
    folder = wrdata("sequence.txt", time, envelope * np.sin(2 * np.pi * TONE_HZ * time))
    result = figures(capsys, ["--dir", str(folder), "sequence", "--top", "0.5e-6", "--bottom", "1.5e-6"])
    assert result["span_db"] == pytest.approx(12.04, abs=0.01)


@pytest.mark.parametrize("rising_code", [3, 60])
def test_ramp_finds_the_one_rise_wherever_it_is(wrdata, capsys, rising_code):
    step = 0.4e-6
    level = -0.2 * np.arange(64)
    level[rising_code:] += 0.5
    time = np.arange(0, 64 * step, STEP)
    code = np.minimum((time // step).astype(int), 63)
    amplitude = 0.3 * 10 ** (level[code] / 20)
    folder = wrdata("ramp.txt", time, amplitude * np.sin(2 * np.pi * TONE_HZ * time))
    result = figures(capsys, ["--dir", str(folder), "ramp", "--start", "0", "--step", str(step)])
    assert result["rise_max_db"] == pytest.approx(0.3, abs=0.01)
    assert result["span_db"] == pytest.approx(0.2 * 63 - 0.5, abs=0.01)


def test_startup_takes_the_slower_of_ramp_and_pd(wrdata, capsys):
    time = np.arange(0, 4e-6, 1e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 3.3
    fast = np.where(time < 1.2e-6, 0.0, 25e-6)
    wrdata("ramp.txt", time, fast, supply)
    pd = np.where(time < 1e-6, 3.3, 0.0)
    slow = np.where(time < 1.7e-6, 0.0, 25e-6)
    folder = wrdata("pd.txt", time, slow, pd)
    result = figures(capsys, ["--dir", str(folder), "startup", "ramp.txt", "pd.txt",
                              "--core-min", "20e-6"])
    assert result["settle_us"] == pytest.approx(0.7, abs=0.01)
    result = figures(capsys, ["--dir", str(folder), "startup", "pd.txt", "ramp.txt",
                              "--core-min", "20e-6"])
    assert result["settle_us"] == pytest.approx(0.7, abs=0.01)


def test_startup_with_a_core_that_stays_off_fails(wrdata, capsys):
    time = np.arange(0, 4e-6, 1e-9)
    folder = wrdata("pd.txt", time, np.zeros_like(time), np.where(time < 1e-6, 3.3, 0.0))
    assert main(["--dir", str(folder), "startup", "pd.txt", "--core-min", "20e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert main(["--dir", str(tmp_path), "hd3"]) == 1
    (tmp_path / "hd3.txt").write_text("0 1\n1e-9 not-a-number\n")
    assert main(["--dir", str(tmp_path), "hd3"]) == 1
    (tmp_path / "hd3.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    assert main(["--dir", str(tmp_path), "hd3"]) == 1
    assert capsys.readouterr().out == ""
