# ============================================================================
# waves.py  Reading ngspice wrdata files
# ============================================================================

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path, columns):
    """Return the scale (time or sweep) and `columns` signals of a wrdata file.

    wrdata writes the scale before every signal, so a file of n
    signals has 2n numeric columns. Every scale column must agree.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise WaveError(f"{path} is not numeric: {error}") from error

    if data.shape[0] < 2:
        raise WaveError(f"{path} holds fewer than two samples")
    if data.shape[1] != 2 * columns:
        raise WaveError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")

    time = data[:, 0]
    for index in range(1, columns):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-15):
            raise WaveError(f"{path}: scale column {index} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: the scale does not rise")

    return time, [data[:, 2 * index + 1] for index in range(columns)]
