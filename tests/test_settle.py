# ============================================================================
# test_settle.py  Two-pass operating point driver
# ============================================================================

import pytest

from nagvara import settle
from nagvara.modelbench import BenchError

DECK = """Nagvara test bench
.include $ROOT/spice/vga.spice
vdm dm 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
echo "gain_db = 1"
.endc
.end
"""


class Folder:
    def __init__(self, path):
        self.folder = str(path)

    def path(self, name):
        return f"{self.folder}/{name}"


def test_split_keeps_circuit_and_control_apart():
    circuit, control = settle.split(DECK, "/project")
    assert ".include /project/spice/vga.spice" in circuit
    assert ".control" not in circuit and ".end" not in circuit.split("\n")
    assert control.strip().startswith("ac lin")


def test_split_needs_a_control_block():
    with pytest.raises(BenchError):
        settle.split("title\nr1 a 0 1k\n.end\n", "/project")


def test_seeded_deck_checks_the_op_before_the_bench():
    circuit, control = settle.split(DECK, "/project")
    deck = settle.seeded(circuit, control)
    assert deck.index(".include seed.sp") < deck.index(".control")
    assert deck.index("print v(outp)") < deck.index("ac lin")


def test_settled_reads_every_node(tmp_path):
    (tmp_path / "settled.ic").write_text("* Intermediate Transient Solution\n"
                                         ".ic v(outp) = 1.93598\n"
                                         ".ic v(xdut.xcore.vbt) = 0.980425\n")
    voltages = settle.settled(Folder(tmp_path))
    assert voltages == {"outp": 1.93598, "xdut.xcore.vbt": 0.980425}


def test_settled_refuses_an_unread_line(tmp_path):
    (tmp_path / "settled.ic").write_text(".ic v(outp) 1.9\n")
    with pytest.raises(BenchError):
        settle.settled(Folder(tmp_path))


def test_op_error_is_the_largest_difference():
    voltages = {node: 1.0 for node in settle.CHECK_NODES}
    text = "\n".join(f"v({node}) = 1.0" for node in settle.CHECK_NODES)
    text = text.replace("v(outn) = 1.0", "v(outn) = 1.0015")
    assert settle.op_error_mv(text, voltages) == pytest.approx(1.5)


def test_op_error_needs_every_check_node():
    voltages = {node: 1.0 for node in settle.CHECK_NODES}
    with pytest.raises(BenchError):
        settle.op_error_mv("v(outp) = 1.0", voltages)
