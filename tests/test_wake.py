# ============================================================================
# test_wake.py  Wake time from records of known settling
# ============================================================================

import numpy as np
import pytest

TONE_HZ = 5e6
PERIOD = 1 / TONE_HZ
STEP = 0.25e-9
EDGE = 0.5e-6
FINAL = 0.3


def write(wrdata, time, envelope, edge=EDGE):
    pd = np.where(time < edge, 3.3, 0.0)
    return str(wrdata("wake.txt", time, envelope * np.sin(2 * np.pi * TONE_HZ * time), pd))


def exponential(tau, asleep=0.0, length=None):
    length = length or EDGE + 14 * tau + 1.3e-6
    time = np.arange(0, length, STEP)
    awake = FINAL * (1 - np.exp(-np.maximum(time - EDGE, 0) / tau))
    return time, np.where(time < EDGE, asleep, awake)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.25e-6, 0.5e-6])
def test_exponential_wake_takes_tau_times_the_log_of_the_tolerance_ratio(wrdata, measure, tau):
    time, envelope = exponential(tau)
    result = measure(["--dir", write(wrdata, time, envelope), "wake"])

    # The figure is the end of the first one-period window within 0.5 dB, so
    # it lies half a period after the envelope crosses. The one-period fit
    # ripples with the tone's phase by up to 20 ns at these time constants.
    ratio = 1 / (1 - 10 ** (-0.5 / 20))
    expected = tau * np.log(ratio) + PERIOD / 2
    assert result["wake_us"] == pytest.approx(expected * 1e6, abs=0.025)


def test_a_quiet_record_before_the_edge_passes(wrdata, measure):
    time, envelope = exponential(0.25e-6, asleep=FINAL * 10 ** (-25 / 20))
    assert measure(["--dir", write(wrdata, time, envelope), "wake"])["wake_us"] > 0


# ----------------------------------------------------------------------------
# Records refused
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("asleep_db", [-15.0, 0.0])
def test_a_record_not_quiet_before_the_edge_fails(wrdata, refused, asleep_db):
    time, envelope = exponential(0.25e-6, asleep=FINAL * 10 ** (asleep_db / 20))
    refused(["--dir", write(wrdata, time, envelope), "wake"], "before pd falls")


def test_an_ip_that_stays_asleep_fails(wrdata, refused):
    time = np.arange(0, 3e-6, STEP)
    refused(["--dir", write(wrdata, time, np.full_like(time, 0.002)), "wake"], "before pd falls")


def test_an_edge_within_one_period_of_the_start_fails(wrdata, refused):
    time = np.arange(0, 3e-6, STEP)
    envelope = np.where(time < 0.1e-6, 0.0, FINAL)
    refused(["--dir", write(wrdata, time, envelope, edge=0.1e-6), "wake"], "no whole period")


def test_a_final_window_still_creeping_fails(wrdata, refused):
    # Settled, then up 0.2 dB over the last 1.2 us. Each half of the final
    # window sees half of it, and the end stays within 0.5 dB of the mean.
    time, envelope = exponential(0.25e-6)
    creep = np.clip((time - (time[-1] - 6 * PERIOD)) / (6 * PERIOD), 0, 1)
    refused(["--dir", write(wrdata, time, envelope * 10 ** (0.2 * creep / 20)), "wake"],
            "still moves")


def test_a_slow_exponential_still_moving_at_the_end_fails(wrdata, refused):
    time, envelope = exponential(2e-6, length=6e-6)
    refused(["--dir", write(wrdata, time, envelope), "wake"], "still moves")


def test_a_missing_signal_or_file_fails(wrdata, refused, tmp_path):
    time, envelope = exponential(0.25e-6)
    folder = wrdata("wake.txt", time, envelope * np.sin(2 * np.pi * TONE_HZ * time))
    refused(["--dir", str(folder), "wake"])
    refused(["--dir", str(tmp_path / "absent"), "wake"])
