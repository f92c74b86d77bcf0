# ============================================================================
# blocks.py  Block decks of the model bench
# ============================================================================
"""ngspice decks that measure the model's parameters, one block at a time.

Each function returns the body of a deck; the caller adds the header and the
cells. Nodes follow the cell ports of spice/vga.spice.
"""

CODES          = 64
TAPS           = 16
COMMON_V       = 2.5
FOLLOWER_VBE_V = 0.8
STEP_V         = 1e-3
PAIR_SWEEP_V   = 0.25
PAIR_STEP_V    = 0.005
LADDER_TEST_A  = 100e-6
WAKE_S         = 1e-6
SLOT_S         = 120e-9
WINDOW_S       = 20e-9
FRONT_START_S  = 50e-9
FRONT_SLOT_S   = 40e-9
FRONT_WINDOW_S = 10e-9
RAMP_V         = 0.3
RAMP_SETTLE_S  = 20e-9
RAMP_S         = 40e-9
GAIN_STEP_V    = 2e-3
EDGE_S         = 1e-9
BIAS_SETTLE_S  = 2e-6

# the array's row dummies, fed from pdb as in vga_core
DUMMY_FEED = "xrdmy pdb dmy 0 rhigh w=0.5e-6 l=82e-6 b=0"


def _code_pins():
    return "\n".join([f"rc{bit} s{bit} code{bit} 1k" for bit in range(6)])


def _input_pins(reference):
    """The differential drive dm about the common mode, through 50 ohm."""
    return f"""vcm  cm  {reference} dc {COMMON_V}
esp  sp  cm dm 0 0.5
esn  sn  cm dm 0 -0.5
rsp  sp  inp 50
rsn  sn  inn 50"""


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

BIAS_NODES = ["vbt", "vbn", "vbf", "vbp", "vcb", "vcm"]


def bias():
    """The bias block started from a ramped supply, as it starts in the IP.

    Its settled outputs hold the other blocks' bias pins through sources, so
    no block run rests on a DC solution of the self-biased core.
    """
    return f"""xbias pd {" ".join(BIAS_NODES)} pdb vcc 0 vga_bias
vvcc vcc 0 dc {{vdd}} pwl(0 0 20n {{vdd}})
vpd  pd  0 dc 0

.control
tran 1n {BIAS_SETTLE_S:g}
{chr(10).join(f"let bias_{node} = v({node})[length(v({node})) - 1]" for node in BIAS_NODES)}
print {" ".join(f"bias_{node}" for node in BIAS_NODES)}
.endc"""


def _bias_sources(voltages):
    return "\n".join([f"v{node} {node} 0 dc {voltages[node]:.9g}" for node in BIAS_NODES]
                     + ["vpdb pdb 0 dc {vdd}"])


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def ladder():
    """A test current down each ladder; the taps give the segment resistances."""
    taps = " ".join(f"p{k}" for k in range(TAPS)) + " " + " ".join(f"n{k}" for k in range(TAPS))
    saved = " ".join(f"v(p{k}) v(n{k})" for k in range(TAPS))
    return f"""xladder {taps} 0 vga_ladder
ip   0   p0  dc {LADDER_TEST_A}
in   0   n0  dc {LADDER_TEST_A}
vp   p15 0   dc 1.5
vn   n15 0   dc 1.5

.control
op
print {saved}
.endc"""


# ----------------------------------------------------------------------------
# Input side
# ----------------------------------------------------------------------------

def _front_circuit(supply, collector):
    return f"""xinbuf  inp inn p0 n0 vcc 0 pdb vga_inbuf
xladder {" ".join(f"p{k}" for k in range(TAPS))} {" ".join(f"n{k}" for k in range(TAPS))} 0 vga_ladder
xdac    code0 code1 code2 code3 code4 code5 p0 n0 p15 n15 vbn vbf vcc 0 vga_dac
xpairs  {" ".join(f"p{k}" for k in range(TAPS))} {" ".join(f"n{k}" for k in range(TAPS))} ca cb vbt pdb vcc 0 dmy vga_pairs
{DUMMY_FEED}
{supply}
vca  ca  0 {collector}
vcb  cb  0 {collector}"""


def front(voltages, collector_v):
    """Bias, input followers, ladders, DAC and the array as the taps' load.

    The array's collectors sit on sources at collector_v. The code and the
    input step as in the whole-IP run, but faster, since the taps settle in
    a few nanoseconds; a DC sweep of the code needed gmin stepping at
    every code.
    """
    taps = " ".join(f"v(p{k}) v(n{k})" for k in range(TAPS))
    return f"""{_bias_sources(voltages)}
{_front_circuit("vvcc vcc 0 dc {vdd}", f"dc {collector_v}")}
{_staircase(FRONT_START_S, FRONT_SLOT_S, STEP_V)}
{_input_pins("0")}
{_code_pins()}

.control
save v(inp) v(inn) {taps}
tran 0.2n {FRONT_START_S + CODES * FRONT_SLOT_S:.6g} {FRONT_START_S * 0.9:.6g} 0.5n
wrdata front.txt v(inp) v(inn) {taps}
.endc"""


def ramp_slot():
    return RAMP_SETTLE_S + 2 * RAMP_S


def ramps(collector_v):
    """The front block on its own bias cell, the input ramped across +-RAMP_V
    and back at every code.

    At the same input the taps sit lower on the rising ramp than on the
    falling one, by the lag of each tap times its slope. The emitters
    couple into vbt through the tails, and the bias cell holds vbt only
    weakly, so the tail currents move with the slope as well.
    """
    taps = " ".join(f"v(p{k}) v(n{k})" for k in range(TAPS))
    slot = ramp_slot()
    points = [(0.0, -RAMP_V)]
    for code in range(CODES):
        rise = BIAS_SETTLE_S + code * slot + RAMP_SETTLE_S
        points += [(rise, -RAMP_V), (rise + RAMP_S, RAMP_V), (rise + 2 * RAMP_S, -RAMP_V)]
    drive = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    # The run starts from zero with uic, the supply, the collectors and the
    # input common mode rising together; every .op tried, powered or not,
    # failed in the bias cell.
    return f"""xbias pd {" ".join(BIAS_NODES)} pdb vcc 0 vga_bias
vpd  pd  0 dc 0
{_front_circuit("vvcc vcc 0 dc 0 pwl(0 0 20n {vdd})", f"dc 0 pwl(0 0 20n {collector_v})")}
vlift lift 0 dc {-COMMON_V} pwl(0 {-COMMON_V} 20n 0)
vdm  dm  0 pwl({drive})
{_code_sources(BIAS_SETTLE_S, slot)}
{_input_pins("lift")}
{_code_pins()}

.control
save v(inp) v(inn) {taps} i(vca) i(vcb)
tran 1n {BIAS_SETTLE_S + CODES * slot:.6g} {BIAS_SETTLE_S * 0.9:.6g} 1n uic
wrdata ramps.txt v(inp) v(inn) {taps} i(vca) + i(vcb)
.endc"""


# ----------------------------------------------------------------------------
# Pair array
# ----------------------------------------------------------------------------

def pairs_balanced(voltages, base_v, collector_v):
    """Every base at base_v: the array's current at rest."""
    taps = " ".join(f"base" for _ in range(2 * TAPS))
    return f"""{_bias_sources(voltages)}
xpairs {taps} ca cb vbt pdb vcc 0 dmy vga_pairs
{DUMMY_FEED}
vvcc vcc 0 dc {{vdd}}
vbase base 0 dc {base_v}
vca  ca  0 dc {collector_v}
vcb  cb  0 dc {collector_v}

.control
op
let rest_a = -i(vca) - i(vcb)
print rest_a
.endc"""


def pairs(voltages, base_v, collector_v):
    """Each pair swept across its input while the others are steered.

    vu<k> drives pair k (QA base p<k>, QB base n<15-k>). The others sit at
    +-PAIR_SWEEP_V, alternately, so the sweep of one pair moves the output
    current by that pair's current alone. Two .noise runs follow: every pair
    balanced, then every pair steered.
    """
    lines = [_bias_sources(voltages),
             f"xpairs {' '.join(f'p{k}' for k in range(TAPS))} {' '.join(f'n{k}' for k in range(TAPS))}"
             f" ca cb vbt pdb vcc 0 dmy vga_pairs",
             DUMMY_FEED,
             f"vvcc vcc 0 dc {{vdd}}",
             f"vbase base 0 dc {base_v}",
             f"vca  ca  0 dc {collector_v}",
             f"vcb  cb  0 dc {collector_v}",
             "hca  sa  0 vca 1",
             "hcb  sb  0 vcb 1"]
    for k in range(TAPS):
        steer = PAIR_SWEEP_V if k % 2 == 0 else -PAIR_SWEEP_V
        lines += [f"vu{k} u{k} 0 dc {steer}" + (" ac 1" if k == 0 else ""),
                  f"ep{k} p{k} base u{k} 0 0.5",
                  f"en{k} n{TAPS - 1 - k} base u{k} 0 -0.5"]
    control = []
    for k in range(TAPS):
        control += [f"dc vu{k} {-PAIR_SWEEP_V} {PAIR_SWEEP_V} {PAIR_STEP_V}",
                    f"wrdata pair{k}.txt i(vca) i(vcb)"]
    control += [f"alter vu{k} dc = 0" for k in range(TAPS)]
    control += ["noise v(sa, sb) vu0 lin 1 5e6 5e6",
                "let balanced = onoise_spectrum", "print balanced"]
    control += [f"alter vu{k} dc = {PAIR_SWEEP_V if k % 2 == 0 else -PAIR_SWEEP_V}" for k in range(TAPS)]
    control += ["noise v(sa, sb) vu0 lin 1 5e6 5e6",
                "let steered = onoise_spectrum", "print steered"]
    return "\n".join(lines) + "\n\n.control\n" + "\n".join(control) + "\n.endc"


# ----------------------------------------------------------------------------
# Load and output followers
# ----------------------------------------------------------------------------

# self-heated npn13G2 of the load and the followers; their thermal nodes
# start cold, since from the default start the fresh .op of the noise run at
# zero drive failed in 6 of 20 tt samples with the pnp clamp in place
HEATED = [f"xload.xqcp[{k}]" for k in range(4)] + [f"xload.xqcn[{k}]" for k in range(4)] \
    + ["xoutbuf.xqfp", "xoutbuf.xqfn"]


def output(voltages, vdd, common_a, trim_v, sweep_a=None):
    """Load, clamp and followers fed by the array's currents from sources.

    Each cascode emitter takes common_a plus or minus half of the swept
    differential current. The trim gate sits at trim_v. Without sweep_a the
    deck sweeps the trim gate instead, so that the caller can find where the
    outputs' common mode meets the CMFB reference vcm.
    """
    body = f"""{_bias_sources(voltages)}
.nodeset {" ".join(f"v({device}.t)=0" for device in HEATED)}
xload   cb ca lp ln vcb vbn vbp trim vcc 0 cm cm pdb 0 vga_load
xoutbuf lp ln outp outn vbn pdb vcc 0 vga_outbuf
cldp outp 0 2p
cldn outn 0 2p
vvcc vcc 0 dc {{vdd}}
vcm  cm  0 dc {COMMON_V}
vtrim trim 0 dc {trim_v}
vid  id  0 dc 0 ac 1
bia  ca 0 i = {common_a} + v(id)/2
bib  cb 0 i = {common_a} - v(id)/2
"""
    if sweep_a is None:
        return body + f"""
.control
save v(outp) v(outn) v(ca) v(cb)
dc vtrim {vdd - 2:.4g} {vdd - 0.2:.4g} 0.01
wrdata trim.txt v(outp) v(outn) v(ca) v(cb)
.endc"""
    return body + f"""
.control
dc vid {-sweep_a:.6g} {sweep_a:.6g} {sweep_a / 200:.6g}
wrdata output.txt v(outp) v(outn)
noise v(outp, outn) vid lin 1 5e6 5e6
let load_noise = onoise_spectrum
print load_noise
.endc"""


# ----------------------------------------------------------------------------
# Whole IP
# ----------------------------------------------------------------------------

def _code_sources(start, slot):
    """Code pins that step to the next code at the start of every slot."""
    bits = [[(0.0, 0.0)] for _ in range(6)]
    for code in range(CODES):
        begin = start + code * slot
        for bit in range(6):
            level = (code >> bit) & 1
            if level != bits[bit][-1][1]:
                bits[bit] += [(begin, bits[bit][-1][1]), (begin + EDGE_S, level)]
    return "\n".join(f"vc{bit} s{bit} 0 pwl({' '.join(f'{time:.6g} {{{level}*vdd}}' for time, level in bits[bit])})"
                     for bit in range(6))


def _staircase(start, slot, step_v):
    """Code pins and input steps: each code holds for one slot, with the
    input at +step_v/2 for its first half and -step_v/2 for its second."""
    points = [(0.0, 0.0)]
    for code in range(CODES):
        begin = start + code * slot
        half = begin + slot / 2
        points += [(begin, points[-1][1]), (begin + EDGE_S, step_v / 2),
                   (half, step_v / 2), (half + EDGE_S, -step_v / 2)]
    drive = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"vdm  dm  0 pwl({drive})\n{_code_sources(start, slot)}"


def whole(root):
    """The whole IP woken from a ramped supply, then stepped through every code.

    The settled halves of each slot give the low-frequency gain with no
    .op of the awake IP.
    """
    return f""".include {root}/spice/vga.spice
.include {root}/benches/include/dut.sp
.include {root}/benches/include/supply.sp

{_staircase(WAKE_S, SLOT_S, GAIN_STEP_V)}
{_input_pins("lift")}
vpd  spd 0 pwl(0 0 {{tsupply}} {{vdd}} 100n {{vdd}} 101n 0)

.control
save v(inp) v(inn) v(outp) v(outn)
tran 0.5n {WAKE_S + CODES * SLOT_S:.6g} {WAKE_S * 0.9:.6g} 1n
wrdata whole.txt v(outp) - v(outn) v(inp) - v(inn)
.endc"""
