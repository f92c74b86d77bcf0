# ============================================================================
# test_gain.py  Gain and bandwidth driver of the ac bench
# ============================================================================

import pytest

from nagvara import gain
from nagvara.modelbench import BenchError

CIRCUIT = """.include /project/spice/vga.spice
.param code=0
vdm dm 0 dc 0 ac 1"""


def test_at_code_sets_the_code_parameter():
    circuit = gain.at_code(CIRCUIT, 63)
    assert ".param code=63" in circuit and ".param code=0" not in circuit
    assert "vdm dm 0 dc 0 ac 1" in circuit


def test_at_code_needs_one_code_parameter():
    with pytest.raises(BenchError):
        gain.at_code("vdm dm 0 dc 0 ac 1", 63)
    with pytest.raises(BenchError):
        gain.at_code(CIRCUIT + "\n.param code=1", 63)
