# Nagvara

Nagvara is the variable-gain amplifier of an ultrasound time-gain-compensation
receive chain, in IHP SG13G2 at 3.3 V. Sixteen npn13G2 differential pairs in
parallel form a multi-tanh transconductor. Their offsets come from two
resistor ladders of 60 Ω segments, fed by emitter followers, whose current a
6-bit DAC sets, so the code sets the offset spacing and with it the gain. The
collectors drive common-base cascodes into rppd loads under common-mode
feedback, and emitter followers drive 2 pF on each output. A delta-VBE
cross-quad makes every current PTAT, so the spacing in thermal voltages and
the gain, a resistor ratio, hold over temperature. A power-down pin turns
every current off between transmit bursts.

```
 inp ─► inbuf ─► ladder P (15 × Rseg) ─┐ taps 0..15          code[5:0]
                    ▲ dump             ├──► pairs (16 pairs,  ─► load ─► outbuf ─► outp
 inn ─► inbuf ─► ladder N (15 × Rseg) ─┘  16 PTAT tails)         ▲  ▲       │      outn
                    ▲ dump  ▲ bottom                             │  └ cmfb ◄┘
              dac (6 bit + fixed) ◄── bias (cross-quad, start-up, pd) ──► tails, Vcb, refs
```

## 1 Results

The following table gives the figures of the clean-clone CI run of commit
b468947 on 2026-12-26 (`.ci/run`, exit 0 in 8065 s on 8 cores, over the
30-minute aim). The whole-IP figures come from the schematic netlists
with the extracted pair array (capacitance only) and estimated wire loads
on the other blocks, and the model rows from the Python model, whose
parameters come from block runs at the same corner and sample. Each is the
worst over the three locked corners (tt_3v30_27c, ss_3v15_m20c,
ff_3v45_85c) unless the row names fewer, and each mismatch row over 20
samples at tt. The runs of signoff/pairs.toml and signoff/vga.toml both
ended in SIGNOFF PASS, with 28 of 28 rows passed and 2 of 2 planted faults
caught. The project's own open items stay in signoff/pending. The
datasheet (doc/datasheet.rst) gives the full table and plots of the same
run.

Gain, range, bandwidth, noise and the CMFB phase margin come from .ac and
.noise on an operating point seeded with every node voltage of a settled
wake (nagvara.settle), with the CMFB loop closed in DC and broken for AC
only. The code steps and the model bench's whole-IP gain still come from
transients through the 64 codes.

| Row | Limit | Result |
|---|---|---|
| gain_top | at least 18 dB | 24.13 dB (ss) |
| gain_range | at least 12 dB | 13.31 dB (ss) |
| bandwidth | at least 40 MHz | 94.0 MHz (ss) |
| monotonic, monotonic_mismatch | at most 0 dB | -0.104 dB (ss), -0.094 dB (sample 17) |
| spacing | at most 2.5 kT/q | 2.45 kT/q (ff) |
| hd3_top, hd3_mid, hd3_bottom | at most -45 dBc | -49.2 (ss), -57.5 (ff), -60.0 dBc (ff) |
| hd3 mismatch rows, codes 0, 32, 63 | at most -45 dBc | -50.5, -54.9, -50.2 dBc (worst sample) |
| hd3_top_mismatch_slow, hd3_bottom_mismatch_fast | at most -45 dBc | -47.7 dBc (ss, code 0), -46.9 dBc (ff, code 63), worst sample |
| noise | at most 5 nV/rtHz | 4.22 nV/rtHz (ff), 4.05 (tt), 3.88 (ss) |
| noise_slow_hot (own row) | at most 5 nV/rtHz | 4.69 nV/rtHz (ss process, wcs passives, 85 C, 3.15 V and 3.45 V) |
| power | at most 23 mW | 18.81 mW (tt, code 0) |
| sleep | at most 2 uA | 0.005 uA (ff) |
| wake | at most 1 us | 0.64 us (ss) |
| vce | at most 1.6 V | 1.567 V (ff, -20 C, 3.15 V), all twelve runs, both pd edges under the 1.2 Vpp input |
| function | at least 12 dB | 13.24 dB (ss) |
| function_ramp, function_ramp_span | at most 0 dB, at least 12 dB | -0.112 dB, 13.28 dB (tt) |
| cmfb_stability | at least 45 deg | 68.1 deg (ff), 70.1 (tt), 73.7 (ss) |
| startup | at most 1 us | 0.086 us (ss) |
| array_bandwidth (extracted array alone) | at least 40 MHz | 2330 MHz (ss) |
| model_gain | at most 0.5 dB | 0.047 dB (ss), largest over the 64 codes |
| model_hd3, model_hd3_mismatch | at most -45 dBc | -49.14 dBc (ss), -50.08 dBc (sample 10) |
| model_hd3_stretch (stretch) | at most -55 dBc | -49.14 dBc (ss), missed |

## 2 Use

The main bench (gain and bandwidth at codes 0 and 63, from .ac) runs at
the typical corner in about a minute with

    make sim BENCH=ac

and the tests and the whole sign-off run with

    make check

`make check` netlists the eight leaf cells from their xschem schematics, draws
the pair array from its Magic script, runs the measurement tests (pytest),
runs `signoff run signoff/pairs.toml` (the drawn array: DRC, LVS and its own
row) and `signoff run signoff/vga.toml` (the whole IP, with the extracted
array), and prints signoff/pending. CI runs the same through `.ci/run`, which installs what it
needs first.

`make schematics-compare` netlists the leaf sheets at an earlier revision
(BEFORE, by default the last one before the sheets were drawn with wires)
and now, and fails if the sorted lines of any netlist differ. `make svg`
exports the sheets for the datasheet, and `make datasheet RUN="..."` makes
its table and plots from the sign-off run in build/signoff/vga.

The corner crossings run outside CI with `make crossings`, which runs each
block's shortest bench at the five crossings and writes
build/crossings/summary.md (Corner crossings, section 3).

## 3 Tools

The project needs ngspice 45, xschem, Magic, KLayout, Netgen, the IHP SG13G2
kit under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest (and matplotlib for the datasheet plots), and `signoff`, the sign-off command
installed on the project's machines. `signoff` judges every row of the
specification at the three locked corners and in mismatch samples. Its last
line is the verdict, and only SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that are all listed in signoff/pending, each with
its measured figure and reason.

## 4 Files

The project is laid out as in the following table.

| Path | Contents |
|---|---|
| xschem/ | the eight leaf cells, schematic and symbol each, and the SVG export script |
| spice/vga.spice | the top cell `vga` and its open-loop twin `vga_core` |
| layout/ | the Magic script that draws the pair array, and its plot script |
| benches/ | one ngspice deck a bench, and the pin harness they share |
| nagvara/ | measurements that ngspice's meas cannot make, the two-pass operating point (settle.py) and the ac bench's driver (gain.py), the multi-tanh model (model.py), its block decks (blocks.py) and its command bench (modelbench.py) |
| tests/ | tests of those measurements and of the model on cases of known answer, and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the crossing corners, the locked limits and the pending list |
| doc/ | the datasheet with its figures (made by `make datasheet`), the design review, the notes on design failures, the corner crossings, the array layout plot (made by `make layout-png`) and the schematic plots in doc/schematics (made by `make svg`) |
