# ============================================================================
# test_startup.py  Bias core settling from known records
# ============================================================================

import numpy as np
import pytest

STEP = 1e-9
CORE = 0.14
RAMP_TOP = 0.99e-6
PD_EDGE = 0.5e-6


def settling(time, start, tau, final):
    return final * (1 - np.exp(-np.maximum(time - start, 0) / tau))


def ramp_run(wrdata, tau, final=CORE, core=None):
    # The supply reaches 99 % of its value at 0.99 us, where the core starts.
    time = np.arange(0, 6e-6, STEP)
    supply = np.minimum(time / 1e-6, 1.0) * 3.3
    if core is None:
        core = settling(time, RAMP_TOP, tau, final)
    return str(wrdata("ramp.txt", time, core, supply))


def pd_run(wrdata, tau, final=CORE, core=None):
    time = np.arange(0, 6e-6, STEP)
    pd = np.where(time < PD_EDGE, 3.3, 0.0)
    if core is None:
        core = settling(time, PD_EDGE, tau, final)
    return str(wrdata("pd.txt", time, core, pd))


def arguments(folder, core_min=0.1, *options):
    return ["--dir", folder, "startup", "ramp.txt", "pd.txt", "--core-min", str(core_min),
            *options]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ramp_tau, pd_tau", [(0.15e-6, 0.3e-6), (0.3e-6, 0.15e-6)])
def test_exponential_start_takes_tau_times_the_log_of_100(wrdata, measure, ramp_tau, pd_tau):
    ramp_run(wrdata, ramp_tau)
    folder = pd_run(wrdata, pd_tau)
    result = measure(arguments(folder))
    # read at the last sample outside 1 %, so within a sample of tau ln 100
    assert result["settle_us"] == pytest.approx(0.3 * np.log(100), abs=STEP * 1e6)


def test_runs_within_the_agreement_pass(wrdata, measure):
    ramp_run(wrdata, 0.2e-6, final=CORE)
    folder = pd_run(wrdata, 0.2e-6, final=CORE * 1.015)
    assert measure(arguments(folder))["settle_us"] > 0


def test_core_level_just_above_the_minimum_passes(wrdata, measure):
    ramp_run(wrdata, 0.2e-6)
    folder = pd_run(wrdata, 0.2e-6)
    assert measure(arguments(folder, CORE * 0.98))["settle_us"] > 0


# ----------------------------------------------------------------------------
# Records refused
# ----------------------------------------------------------------------------

def test_a_ramp_run_stuck_at_leakage_tracking_the_supply_fails(wrdata, refused):
    time = np.arange(0, 6e-6, STEP)
    leakage = 2e-4 * np.minimum(time / 1e-6, 1.0)
    ramp_run(wrdata, 0.2e-6, core=leakage)
    folder = pd_run(wrdata, 0.2e-6)
    refused(arguments(folder), "below")


def test_a_pd_run_stuck_at_leakage_fails(wrdata, refused):
    time = np.arange(0, 6e-6, STEP)
    ramp_run(wrdata, 0.2e-6)
    folder = pd_run(wrdata, 0.2e-6, core=np.full_like(time, 2e-4))
    refused(arguments(folder), "below")


def test_core_level_just_below_the_minimum_fails(wrdata, refused):
    ramp_run(wrdata, 0.2e-6)
    folder = pd_run(wrdata, 0.2e-6)
    refused(arguments(folder, CORE * 1.02), "below")


@pytest.mark.parametrize("ramp_scale, pd_scale", [(1.0, 1.03), (1.03, 1.0)])
def test_runs_that_end_apart_fail(wrdata, refused, ramp_scale, pd_scale):
    ramp_run(wrdata, 0.2e-6, final=CORE * ramp_scale)
    folder = pd_run(wrdata, 0.2e-6, final=CORE * pd_scale)
    refused(arguments(folder), "apart")


def test_agreement_option_widens_the_window(wrdata, measure):
    ramp_run(wrdata, 0.2e-6, final=CORE)
    folder = pd_run(wrdata, 0.2e-6, final=CORE * 1.03)
    assert measure(arguments(folder, 0.1, "--agree", "0.05"))["settle_us"] > 0


def test_a_core_still_rising_at_the_end_fails(wrdata, refused):
    time = np.arange(0, 6e-6, STEP)
    ramp_run(wrdata, 0.2e-6)
    folder = pd_run(wrdata, 0.2e-6, core=CORE * time / time[-1])
    refused(arguments(folder), "still moving")


def test_one_run_alone_fails(wrdata, refused):
    folder = pd_run(wrdata, 0.2e-6)
    refused(["--dir", folder, "startup", "pd.txt", "--core-min", "0.1"], "both runs")


def test_a_missing_or_garbled_run_fails(wrdata, refused, tmp_path):
    folder = pd_run(wrdata, 0.2e-6)
    refused(arguments(folder))
    (tmp_path / "ramp.txt").write_text("0 0.1 0 3.3\n1e-9 0.1\n")
    refused(arguments(folder))


def test_core_minimum_is_required(wrdata):
    from nagvara.post import main
    ramp_run(wrdata, 0.2e-6)
    folder = pd_run(wrdata, 0.2e-6)
    with pytest.raises(SystemExit) as stop:
        main(["--dir", folder, "startup", "ramp.txt", "pd.txt"])
    assert stop.value.code != 0
