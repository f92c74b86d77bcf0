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
da27c0a on 2026-12-24 (`.ci/run`, exit 0 in 4025 s on 8 cores, over the
30-minute aim). The whole-IP figures come from the schematic netlists
with the extracted pair array (capacitance only) and estimated wire loads
on the other blocks, and the model rows from the Python model, whose
parameters come from block runs at the same corner and sample. Each is the
worst over the three locked corners (tt_3v30_27c, ss_3v15_m20c,
ff_3v45_85c) unless the row names fewer, and each mismatch row over 20
samples at tt. The run of signoff/pairs.toml ended in SIGNOFF PASS and that
of signoff/vga.toml in SIGNOFF OPEN, with 23 of 25 rows passed, 2 of 2
planted faults caught, and every open row in signoff/pending with its
figure and reason. The datasheet (doc/datasheet.rst) gives the full table
and plots of the same run.

Since that run, self-heating is off in the bias core and the input
followers (a move of 0.025 dB in HD3 at ss_3v15_m20c, design failures
section 23), the vce bench runs shorter windows (1.580 V at ss, -20 C,
3.15 V in a signoff sim run on the extracted array), and the model takes
in the taps' lag and the tails' coupling to the input's slope, which
brings its HD3 within 3 dB of the transistors at codes 0, 32 and 63 at
every corner but ss code 63 (schematic runs, design failures section 22).
The model rows in the table are from the static model of that run.

| Row | Limit | Result |
|---|---|---|
| gain_top | at least 18 dB | 24.10 dB (ss) |
| gain_range | at least 12 dB | 13.28 dB (ss) |
| bandwidth | at least 40 MHz | 101 MHz (ss) |
| monotonic, monotonic_mismatch | at most 0 dB | -0.099 dB (tt), -0.096 dB (sample 2) |
| spacing | at most 2.5 kT/q | 2.45 kT/q (ff) |
| hd3_top, hd3_mid, hd3_bottom | at most -45 dBc | -49.4 (ss), -57.6 (ff), -59.8 dBc (ss) |
| hd3 mismatch rows, codes 0, 32, 63 | at most -45 dBc | -50.7, -48.7, -47.3 dBc (worst sample) |
| noise | at most 5 nV/rtHz | 4.59 nV/rtHz (ff), 4.20 nV/rtHz (ss), no value at tt |
| power | at most 23 mW | 18.67 mW (tt, code 0) |
| sleep | at most 2 uA | 0.004 uA (ff) |
| wake | at most 1 us | 0.445 us (ss) |
| vce | at most 1.6 V | 1.579 V (ss, -20 C, 3.15 V), all twelve runs |
| function | at least 12 dB | 13.22 dB (ss) |
| function_ramp, function_ramp_span | at most 0 dB, at least 12 dB | -0.112 dB, 13.27 dB (tt) |
| cmfb_stability | at least 45 deg | 68.2 deg (ff), no value at ss and tt |
| startup | at most 1 us | 0.085 us (ss) |
| array_bandwidth (extracted array alone) | at least 40 MHz | 2331 MHz (ss) |
| model_gain | at most 0.5 dB | 0.052 dB (ss), largest over the 64 codes |
| model_hd3, model_hd3_mismatch | at most -45 dBc | -49.26 dBc (ss), -49.68 dBc (sample 1) |
| model_hd3_stretch (stretch) | at most -55 dBc | -49.26 dBc (ss), missed |

## 2 Use

The main bench (gain and bandwidth at codes 0 and 63) runs at the typical
corner with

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
| nagvara/ | measurements that ngspice's meas cannot make, the multi-tanh model (model.py), its block decks (blocks.py) and its command bench (modelbench.py) |
| tests/ | tests of those measurements and of the model on cases of known answer, and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the crossing corners, the locked limits and the pending list |
| doc/ | the datasheet with its figures (made by `make datasheet`), the design review, the notes on design failures, the corner crossings, the array layout plot (made by `make layout-png`) and the schematic plots in doc/schematics (made by `make svg`) |
