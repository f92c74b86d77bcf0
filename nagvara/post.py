# ============================================================================
# post.py  Figures from bench waveforms, printed as name = value
# ============================================================================
"""Run as `python3 -m nagvara.post FIGURE [options]` after a bench.

Waveform files are read from $SIGNOFF_DIR, or from --dir. Any missing or
garbled input ends the run with a non-zero exit and no figure.
"""

import argparse
import os
import sys

import numpy as np

from nagvara import tone
from nagvara.waves import WaveError, read_wrdata

TONE_HZ       = 5e6
BOLTZMANN_EV  = 8.617333e-5
CODES         = 64
TAPS          = 16
OUTPUT_VPP    = 1.0
VPP_TOLERANCE = 0.03
WAKE_DB       = 0.5
ASLEEP_DB     = 20.0
STEADY_DB     = 0.05
FINAL_PERIODS = 6
CORE_SETTLE   = 0.01


def _path(arguments, name):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no --dir given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _print(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _window(time, signals, start, length):
    inside = (time >= start - 1e-15) & (time < start + length - 1e-15)
    if not np.any(inside) or time[inside][-1] < start + length * 0.99:
        raise ValueError(f"window from {start:.3e} s lies outside the record")
    return time[inside], [signal[inside] for signal in signals]


def hd3(arguments):
    time, (output,) = read_wrdata(_path(arguments, arguments.file), 1)
    if arguments.start is not None:
        time, (output,) = _window(time, [output], arguments.start, arguments.periods / TONE_HZ)
    amplitude = tone.harmonics(time, output, TONE_HZ, count=3)
    swing = 2 * amplitude[0]
    if abs(swing - OUTPUT_VPP) > VPP_TOLERANCE * OUTPUT_VPP:
        raise ValueError(f"output is {swing:.4g} Vpp, not {OUTPUT_VPP:g} Vpp "
                         f"within {100 * VPP_TOLERANCE:g} %")
    _print("hd3_dbc", 20 * np.log10(max(amplitude[2], 1e-300) / amplitude[0]))
    _print("out_vpp", swing)


def _level_db(amplitude, reference):
    return 20 * np.log10(max(amplitude, 1e-300) / reference)


def wake(arguments):
    time, (output, pd) = read_wrdata(_path(arguments, arguments.file), 2)
    period = 1 / TONE_HZ
    released = tone.crossing(time, pd, 0.5 * np.max(pd), rising=False)

    # final level and its drift
    # A record still moving at its end has no final to settle to, so the two
    # halves of the final window must agree before the final is used.
    half = FINAL_PERIODS // 2
    final_start = time[-1] - FINAL_PERIODS * period
    final = tone.window_amplitude(time, output, TONE_HZ, final_start, FINAL_PERIODS)
    if final <= 0:
        raise ValueError("no output at the end of the record")
    early = tone.window_amplitude(time, output, TONE_HZ, final_start, half)
    late = tone.window_amplitude(time, output, TONE_HZ, final_start + half * period, half)
    drift = _level_db(late, early)
    if abs(drift) > STEADY_DB:
        raise ValueError(f"the output still moves by {drift:.3f} dB over the final window")

    # level while asleep
    asleep_periods = int(np.floor((released - time[0]) * TONE_HZ + 1e-6))
    if asleep_periods < 1:
        raise ValueError("the record holds no whole period before pd falls")
    asleep = tone.window_amplitude(time, output, TONE_HZ, released - asleep_periods * period,
                                   asleep_periods)
    if _level_db(asleep, final) > -ASLEEP_DB:
        raise ValueError(f"the output before pd falls is {_level_db(asleep, final):.1f} dB "
                         f"from final, not {ASLEEP_DB:g} dB below")

    settled = tone.settle_time(time, output, TONE_HZ, released, final, WAKE_DB, arguments.step)
    _print("wake_us", settled * 1e6)


def sequence(arguments):
    time, (output,) = read_wrdata(_path(arguments, arguments.file), 1)
    top = tone.window_amplitude(time, output, TONE_HZ, arguments.top, arguments.periods)
    bottom = tone.window_amplitude(time, output, TONE_HZ, arguments.bottom, arguments.periods)
    if bottom <= 0:
        raise ValueError("no output at the bottom code")
    _print("span_db", 20 * np.log10(top / bottom))


def ramp(arguments):
    time, (output,) = read_wrdata(_path(arguments, arguments.file), 1)
    period = 1 / arguments.tone
    amplitude = np.array([
        tone.window_amplitude(time, output, arguments.tone,
                              arguments.start + (code + 1) * arguments.step - period)
        for code in range(arguments.codes)])
    if np.any(amplitude <= 0):
        raise ValueError("a code gave no output")
    level = 20 * np.log10(amplitude)
    _print("rise_max_db", np.max(np.diff(level)))
    _print("span_db", level[0] - level[-1])


def spacing(arguments):
    code, signals = read_wrdata(_path(arguments, arguments.file), 1 + 2 * TAPS)
    if len(code) != CODES or np.max(np.abs(code - np.arange(CODES))) > 1e-6:
        raise ValueError(f"the record does not hold codes 0 to {CODES - 1} once each")
    kelvin, taps = signals[0], np.array(signals[1:])

    # a tk column in Celsius would read the spacing ten times too wide
    if np.any(kelvin < 200) or np.any(kelvin > 450):
        raise ValueError("tk is not an absolute temperature in kelvin")

    # pair i takes p(i) against n(15-i)
    p, n = taps[:TAPS], taps[TAPS:]
    spacings = (p[:-1] - p[1:]) + (n[14::-1] - n[15:0:-1])
    _print("spacing_max_vt", np.max(spacings / (BOLTZMANN_EV * kelvin)))


def startup(arguments):
    if arguments.core_min <= 0:
        raise ValueError("--core-min must be positive")
    if not 0 < arguments.agree < 1:
        raise ValueError("--agree is a fraction between 0 and 1")
    if len(arguments.files) < 2:
        raise ValueError("both runs are needed, from the supply ramp and from pd")

    finals = []
    worst = 0.0
    for name in arguments.files:
        time, (core, trigger) = read_wrdata(_path(arguments, name), 2)
        if name.startswith("pd"):
            start = tone.crossing(time, trigger, 0.5 * np.max(trigger), rising=False)
        else:
            start = tone.crossing(time, trigger, arguments.level * np.max(trigger), rising=True)

        final = np.mean(core[time >= time[-1] - arguments.tail])
        if final < arguments.core_min:
            raise ValueError(f"{name}: the core ends at {final:.4g} V, "
                             f"below {arguments.core_min:.4g} V")
        finals.append(final)

        outside = np.nonzero(np.abs(core / final - 1) > CORE_SETTLE)[0]
        if len(outside) and time[outside[-1]] >= time[-1] - arguments.tail:
            raise ValueError(f"{name}: the core is still moving at the end")
        settled = time[outside[-1]] if len(outside) else time[0]
        worst = max(worst, settled - start)

    spread = max(finals) / min(finals) - 1
    if spread > arguments.agree:
        raise ValueError(f"the runs end {100 * spread:.2f} % apart, "
                         f"more than {100 * arguments.agree:g} %")
    _print("settle_us", worst * 1e6)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="nagvara.post")
    parser.add_argument("--dir", help="folder of the waveform files")
    figures = parser.add_subparsers(dest="figure", required=True)

    command = figures.add_parser("hd3")
    command.add_argument("--file", default="hd3.txt")
    command.add_argument("--start", type=float)
    command.add_argument("--periods", type=int, default=4)
    command.set_defaults(run=hd3)

    command = figures.add_parser("wake")
    command.add_argument("--file", default="wake.txt")
    command.add_argument("--step", type=float, default=5e-9)
    command.set_defaults(run=wake)

    command = figures.add_parser("sequence")
    command.add_argument("--file", default="sequence.txt")
    command.add_argument("--top", type=float, required=True)
    command.add_argument("--bottom", type=float, required=True)
    command.add_argument("--periods", type=int, default=2)
    command.set_defaults(run=sequence)

    command = figures.add_parser("ramp")
    command.add_argument("--file", default="ramp.txt")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--step", type=float, required=True)
    command.add_argument("--codes", type=int, default=64)
    command.add_argument("--tone", type=float, default=TONE_HZ)
    command.set_defaults(run=ramp)

    command = figures.add_parser("spacing")
    command.add_argument("--file", default="spacing.txt")
    command.set_defaults(run=spacing)

    command = figures.add_parser("startup")
    command.add_argument("files", nargs="+")
    command.add_argument("--core-min", type=float, required=True)
    command.add_argument("--agree", type=float, default=0.02)
    command.add_argument("--level", type=float, default=0.99)
    command.add_argument("--tail", type=float, default=0.2e-6)
    command.set_defaults(run=startup)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (WaveError, ValueError) as error:
        print(f"nagvara.post {arguments.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
