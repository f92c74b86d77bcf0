# ============================================================================
# settle.py  Operating point seeded from a settled wake
# ============================================================================
"""Run as `python3 -m nagvara.settle benches/NAME.sp` by a sign-off bench.

From ngspice's default start the awake IP has no plain operating point, so
the bench deck is run in two passes. The first wakes the circuit from the
all-zero state in a transient and writes every node voltage at its end; the
second loads those voltages as .nodeset and runs the deck's own .control.
The second pass fails if its .op is more than 1 mV from the settled wake on
the check nodes, or if ngspice fell back to a transient operating point.
"""

import os
import re
import sys

from nagvara.modelbench import BenchError, Runner

WAKE_S      = 2e-6
WAKE_STEP_S = 2e-9
LIMIT_MV    = 1.0
CHECK_NODES = ("outp", "outn", "xdut.vcmfb", "xdut.xcore.vbt", "xdut.xcore.vbn",
               "xdut.xcore.vbp", "xdut.xcore.vcb", "xdut.xcore.vcm")

FIGURE   = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FALLBACK = re.compile(r"(?i)transient op started")
NODE     = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def split(text, root):
    """The circuit lines and the .control block of a bench deck."""
    lines = text.replace("$ROOT", root).splitlines()[1:]
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError("the deck has no .control block") from None
    circuit = [line for line in lines[:start] + lines[end + 1:]
               if line.strip().lower() != ".end"]
    return "\n".join(circuit), "\n".join(lines[start + 1:end])


def wake(circuit, settled_file="settled.ic"):
    return f"""{circuit}
.control
set num_threads=1
tran {WAKE_STEP_S:g} {WAKE_S:g} uic
wrnodev {settled_file}
.endc"""


def seeded(circuit, control, seed_file="seed.sp"):
    checks = " ".join(f"v({node})" for node in CHECK_NODES)
    return f"""{circuit}
.include {seed_file}
.control
set num_threads=1
op
print {checks}
{control}
.endc"""


# ----------------------------------------------------------------------------
# Passes
# ----------------------------------------------------------------------------

def settled(runner, settled_file="settled.ic"):
    """Node voltages at the end of the wake, from ngspice's .ic file."""
    voltages = {}
    try:
        with open(runner.path(settled_file)) as handle:
            for line in handle:
                if not line.strip() or line.startswith("*"):
                    continue
                found = NODE.match(line.strip())
                if not found:
                    raise BenchError(f"{settled_file}: unread line {line.strip()!r}")
                voltages[found.group(1).lower()] = float(found.group(2))
    except OSError:
        raise BenchError(f"the wake wrote no {settled_file}") from None
    except ValueError:
        raise BenchError(f"{settled_file} holds a voltage that is not a number") from None
    if not voltages:
        raise BenchError(f"{settled_file} holds no node")
    return voltages


def op_error_mv(text, voltages):
    worst = 0.0
    for node in CHECK_NODES:
        found = re.findall(rf"(?m)^v\({re.escape(node)}\) = (\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the seeded run prints v({node}) {len(found)} times, once expected")
        if node not in voltages:
            raise BenchError(f"the wake wrote no voltage for {node}")
        worst = max(worst, abs(float(found[0]) - voltages[node]) * 1e3)
    return worst


def run(runner, name, circuit, control):
    """Wake, seed and run the deck's control; its log and the .op's error."""
    settled_file, seed_file = f"{name}_settled.ic", f"{name}_seed.sp"
    runner.run(f"{name}_wake", wake(circuit, settled_file), title=f"Nagvara {name} bench, wake")
    voltages = settled(runner, settled_file)
    with open(runner.path(seed_file), "w") as handle:
        handle.write("* every node voltage at the end of the wake\n")
        for node, voltage in voltages.items():
            handle.write(f".nodeset v({node})={voltage:.12g}\n")

    text = runner.run(name, seeded(circuit, control, seed_file), title=f"Nagvara {name} bench")
    if FALLBACK.search(text):
        raise BenchError("ngspice fell back to a transient operating point")
    error = op_error_mv(text, voltages)
    if error > LIMIT_MV:
        raise BenchError(f"the .op is {error:.3g} mV from the settled wake")
    return text, error


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m nagvara.settle benches/NAME.sp", file=sys.stderr)
        return 2
    deck = sys.argv[1]
    name = os.path.splitext(os.path.basename(deck))[0]
    try:
        runner = Runner(os.environ)
        with open(deck) as handle:
            circuit, control = split(handle.read(), runner.root)

        text, error = run(runner, name, circuit, control)
    except (BenchError, OSError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 1

    print(f"op_error_mv = {error:.3g}")
    for figure, value in FIGURE.findall(text):
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
