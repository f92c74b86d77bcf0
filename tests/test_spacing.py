# ============================================================================
# test_spacing.py  Pair spacing from a DC sweep of the code
# ============================================================================

import numpy as np
import pytest

from nagvara.post import main

BOLTZMANN_EV = 8.617333e-5
CODES = np.arange(64.0)


def ladder(top, drops):
    """Tap voltages from the top tap and the 15 segment drops of every code."""
    drops = np.broadcast_to(drops, (15, len(CODES)))
    return top - np.vstack([np.zeros(len(CODES)), np.cumsum(drops, axis=0)])


def write(wrdata, kelvin, p, n, codes=CODES):
    kelvin = np.broadcast_to(kelvin, codes.shape)
    return str(wrdata("spacing.txt", codes, kelvin, *p, *n))


def thermal(kelvin):
    return BOLTZMANN_EV * kelvin


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_spacing_takes_the_widest_code(wrdata, measure, rising):
    drop = 1e-3 + 0.02e-3 * (CODES if rising else 63 - CODES)
    segments = np.tile(drop, (15, 1))
    folder = write(wrdata, 300.15, ladder(2.0, segments), ladder(2.1, segments))
    result = measure(["--dir", folder, "spacing"])
    assert result["spacing_max_vt"] == pytest.approx(2 * 2.26e-3 / thermal(300.15), rel=1e-4)


def test_spacing_sees_one_wide_segment(wrdata, measure):
    p_drops = np.full((15, 64), 1e-3)
    p_drops[8] += 1e-3
    n_drops = np.full((15, 64), 1e-3)
    folder = write(wrdata, 300.15, ladder(2.0, p_drops), ladder(2.0, n_drops))
    result = measure(["--dir", folder, "spacing"])
    assert result["spacing_max_vt"] == pytest.approx(3e-3 / thermal(300.15), rel=1e-4)


@pytest.mark.parametrize("kelvin", [253.0, 358.0])
@pytest.mark.parametrize("wide_pair, wide_code", [(2, 40), (12, 5)])
@pytest.mark.parametrize("p_drop, n_drop", [(30e-3, 24e-3), (24e-3, 30e-3)])
def test_unequal_ladders_pair_p_with_the_mirrored_n_segment(wrdata, measure, kelvin,
                                                            wide_pair, wide_code,
                                                            p_drop, n_drop):
    # P segment i and N segment 14-i set the spacing of pairs i and i+1. Both
    # are widened at one code, so only the mirrored N index adds the two.
    p_drops = np.full((15, 64), p_drop)
    n_drops = np.full((15, 64), n_drop)
    p_drops[wide_pair, wide_code] += 3e-3
    n_drops[14 - wide_pair, wide_code] += 2e-3
    folder = write(wrdata, kelvin, ladder(2.2, p_drops), ladder(2.3, n_drops))
    result = measure(["--dir", folder, "spacing"])
    expected = (p_drop + 3e-3 + n_drop + 2e-3) / thermal(kelvin)
    assert result["spacing_max_vt"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("warming", [True, False])
def test_every_code_uses_its_own_temperature(wrdata, measure, warming):
    kelvin = 253.0 + (358.0 - 253.0) * (CODES if warming else 63 - CODES) / 63
    segments = np.full((15, 64), 27e-3)
    folder = write(wrdata, kelvin, ladder(2.0, segments), ladder(2.1, segments))
    result = measure(["--dir", folder, "spacing"])
    assert result["spacing_max_vt"] == pytest.approx(54e-3 / thermal(253.0), rel=1e-4)


# ----------------------------------------------------------------------------
# Records refused
# ----------------------------------------------------------------------------

def healthy_taps():
    segments = np.full((15, 64), 27e-3)
    return ladder(2.0, segments), ladder(2.1, segments)


@pytest.mark.parametrize("codes", [
    np.arange(63.0),
    np.arange(1.0, 65.0),
    np.arange(0.0, 32.0, 0.5),
    np.r_[np.arange(32.0), np.arange(32.0)],
], ids=["short", "from-one", "half-steps", "twice"])
def test_a_record_without_codes_0_to_63_once_each_fails(wrdata, refused, codes):
    p, n = healthy_taps()
    count = len(codes)
    p = np.resize(p, (16, count))
    n = np.resize(n, (16, count))
    refused(["--dir", write(wrdata, 300.15, p, n, codes), "spacing"])


def test_a_transient_record_fails(wrdata, refused):
    time = np.arange(0, 6.4e-6, 1e-9)
    taps = np.tile(np.linspace(2.0, 1.6, 16)[:, None], (1, len(time)))
    folder = wrdata("spacing.txt", time, np.full_like(time, 300.15), *taps, *taps)
    refused(["--dir", str(folder), "spacing"])


def test_a_temperature_in_celsius_fails(wrdata, refused):
    p, n = healthy_taps()
    refused(["--dir", write(wrdata, 27.0, p, n), "spacing"])


def test_a_missing_signal_or_file_fails(wrdata, refused, tmp_path):
    p, n = healthy_taps()
    refused(["--dir", write(wrdata, 300.15, p, n[:-1]), "spacing"])
    refused(["--dir", str(tmp_path / "absent"), "spacing"])
    refused(["--dir", write(wrdata, 300.15, p, n), "spacing", "--file", "other.txt"])


def test_the_transient_options_are_gone(wrdata):
    p, n = healthy_taps()
    with pytest.raises(SystemExit) as stop:
        main(["--dir", write(wrdata, 300.15, p, n), "spacing", "--start", "1e-6",
              "--step", "0.1e-6"])
    assert stop.value.code != 0
