# ============================================================================
# conftest.py  Shared helpers for the measurement tests
# ============================================================================

import numpy as np
import pytest

from nagvara.post import main

TONE_HZ = 5e6


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def wrdata(tmp_path):
    def write(name, time, *signals):
        write_wrdata(tmp_path / name, time, *signals)
        return tmp_path
    return write


@pytest.fixture
def measure(capsys):
    def run(argv):
        assert main(argv) == 0
        lines = capsys.readouterr().out.splitlines()
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    return run


@pytest.fixture
def refused(capsys):
    def run(argv, reason=""):
        assert main(argv) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert reason in output.err
    return run
