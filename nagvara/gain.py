# ============================================================================
# gain.py  Gain and bandwidth at codes 0 and 63 on settled operating points
# ============================================================================
"""Run as `python3 -m nagvara.gain benches/ac.sp` by the ac bench.

An .op at code 63 seeded from a wake at code 0 falls back to a transient at
the slow corner, so each code gets its own wake and seeded .op (nagvara.settle),
then the deck's .ac. The deck prints gain_db at 1 MHz and bw_mhz at its code.
"""

import os
import re
import sys

from nagvara import settle
from nagvara.modelbench import BenchError, Runner, printed

TOP_CODE    = 0
BOTTOM_CODE = 63
CODE_PARAM  = re.compile(r"(?mi)^\.param\s+code\s*=\s*\S+\s*$")


def at_code(circuit, code):
    """The circuit with its code parameter set to code."""
    found = CODE_PARAM.findall(circuit)
    if len(found) != 1:
        raise BenchError(f"the deck sets .param code {len(found)} times, once expected")
    return CODE_PARAM.sub(f".param code={code}", circuit)


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m nagvara.gain benches/ac.sp", file=sys.stderr)
        return 2
    try:
        runner = Runner(os.environ)
        with open(sys.argv[1]) as handle:
            circuit, control = settle.split(handle.read(), runner.root)
        gain, bandwidth, errors = {}, {}, []
        for code in (TOP_CODE, BOTTOM_CODE):
            text, error = settle.run(runner, f"ac_code{code}", at_code(circuit, code), control)
            gain[code], bandwidth[code] = printed(text, "gain_db"), printed(text, "bw_mhz")
            errors.append(error)
    except (BenchError, OSError) as error:
        print(f"ac bench: {error}", file=sys.stderr)
        return 1

    print(f"op_error_mv = {max(errors):.3g}")
    print(f"gain_top_db = {gain[TOP_CODE]:.6g}")
    print(f"gain_range_db = {gain[TOP_CODE] - gain[BOTTOM_CODE]:.6g}")
    print(f"bw_top_mhz = {bandwidth[TOP_CODE]:.6g}")
    print(f"gain_bottom_db = {gain[BOTTOM_CODE]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
