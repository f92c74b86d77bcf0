.. ============================================================================
.. datasheet.rst  Nagvara variable-gain amplifier datasheet
.. ============================================================================

Nagvara variable-gain amplifier
===============================

1 Description
-------------

Nagvara is a variable-gain amplifier for the time-gain compensation of an
ultrasound receive chain, in IHP SG13G2 at 3.3 V. Its transconductor is a
multi-tanh array of sixteen npn13G2 differential pairs in parallel. The
pair bases are fed from two rppd tap ladders, one for each input, which
input emitter followers drive. The current in the ladders sets the offset
between adjacent pairs, and a 6-bit current DAC sets that current, so the
code sets the offset spacing and with it the gain. Code 0 gives the top
gain, and the gain falls as the code rises.

The pair collectors drive common-base cascodes into rppd loads, whose
output common mode is held by a CMFB loop, and emitter followers drive
the outputs. A delta-VBE cross-quad makes every current PTAT across an
rppd resistor, so the spacing in thermal voltages and the gain, a
resistor ratio, hold over temperature. When pd is high every current is
off.

The blocks and their signals are shown below.

::

                +-----------+     +---------------+  taps
     inp ------>| input     |---->| tap ladder P  |-------+
     inn ------>| followers |---->| tap ladder N  |-----+ |
                +-----------+     +---------------+     | |
                                      ^ ladder          v v
                +-------------+       | current   +-------------+
     code0..5 ->| current DAC |-------+           | 16 pairs,   |
                +-------------+                   | PTAT tails  |
                       ^                          +-------------+
                       |                                | ca, cb
                +-------------+                   +-------------+
     pd ------->| cross-quad  |------------------>| cascodes,   |
                | bias,       |  bias lines to    | rppd loads  |
                | start-up    |  every block      +-------------+
                +-------------+                     |       ^
                                                    v       | CMFB
                                              +-----------+ |
                                              | output    |-+---> outp
                                              | followers |-----> outn
                                              +-----------+

2 Pins
------

The pins of the top cell ``vga`` are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog input
     - Differential input, at the input common mode of section 3
   * - outp, outn
     - analog output
     - Differential output from the emitter followers
   * - code0 to code5
     - digital input
     - Gain code, code0 the least significant bit, driven to gnd or vcc
   * - pd
     - digital input
     - Power-down, asserted high, driven to gnd or vcc
   * - vcc
     - supply
     - Positive supply
   * - gnd
     - ground
     - Ground

3 Operating conditions
----------------------

The amplifier is specified under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (vcc)
     - 3.15
     - 3.3
     - 3.45
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input common mode, also while pd is high
     -
     - 2.5
     -
     - V
   * - Load capacitance, each output to gnd
     -
     - 2
     -
     - pF
   * - Differential output swing for the HD3 rows
     -
     - 1
     -
     - Vpp

The figures of section 4 are taken at the three sign-off corners of the
following table. The slow process is paired with cold and the lowest
supply, for headroom, and the fast process with hot and the highest
supply, for leakage and collector-emitter voltage. The resistor, capacitor
and HBT corners follow the process. The other pairings are run outside CI
and reported in Corner crossings, except the noise with the slow process
at 85 C, which the row noise_slow_hot of section 4 holds in CI.

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 18 24

   * - Corner
     - Process
     - vcc (V)
     - Temperature (C)
     - rppd, MIM, HBT
   * - tt_3v30_27c
     - tt
     - 3.3
     - 27
     - typical
   * - ss_3v15_m20c
     - ss
     - 3.15
     - -20
     - wcs
   * - ff_3v45_85c
     - ff
     - 3.45
     - 85
     - bcs

4 Electrical characteristics
----------------------------

The table and the three plots of this section and the next come from one
sign-off run, which the sentence introducing the table names. They are
written by doc/datasheet.py from the run folder (``make datasheet
RUN="name of the run"``). Model figures come from the Python model, whose
parameters come from block runs at the same corner. Transistor figures
come from ngspice on the schematic netlists with the extracted pair array.
Gain, gain range, bandwidth, noise and the CMFB phase margin come from .ac
and .noise on an operating point seeded with every node voltage of a
settled 2 us wake, at codes 0 and 63 each from its own wake. The gain
steps between codes come from a transient through the 64 codes.

.. include:: figures/values.rst

Rows still open are listed in signoff/pending, with their figures and
reasons, and CI prints that list at the end of every run.

.. figure:: figures/gain_vs_code.png

   Gain against code at the three corners, from the model (lines) and from
   the whole IP on transistors (points).

.. figure:: figures/hd3_vs_code.png

   HD3 at 1 Vpp differential output and 5 MHz against code, from the model
   (lines), with the transistor figures of the rows hd3_top, hd3_mid and
   hd3_bottom at codes 0, 32 and 63 (points). The model takes in the taps'
   lag and the tails' coupling to the input's slope (design failures,
   sections 22 and 28).

5 Power-down and wake
---------------------

While pd is high the bias block holds every current off. PMOS switches on
pdb tie the ladder tops, pair emitters, collector buses and outputs, which
would otherwise be held only by junction leakage. The collector nodes of
the input followers are tied to their inputs, and the bases of their
cascodes move from vcc to the inputs over about 100 ns, after the follower
current has stopped, so that the follower collector never falls below its
input. The supply current in power-down is the row sleep of section 4.

When pd falls, the bias core starts and the tails ramp up over about
0.3 us, set by a 5.4 pF capacitor on their bias line. The fixed part of
the load's PMOS sources and the PTAT share of the common-mode reference
are biased from the same line, so they turn on with the tails. A Schottky
diode holds the CMFB trim gate at most about 0.25 V above the gate of the
fixed part, so the trim turns on with them and the loop only trims. The
output common mode then stays close to its final value while the loop
settles, also with the largest input driven, and the row vce of section 4
includes both pd edges under a 1.2 Vpp differential input. The wake time
is measured from the falling edge of pd to the gain within 0.5 dB of its
final value, at codes 0 and 63, and is the row wake of section 4. The
waveforms of the wake bench at code 0 are shown below. The input carries a
small 5 MHz tone at the input common mode, and pd is high from the supply
ramp until it is released partway through the record.

.. figure:: figures/wake.png

   Differential output (top) and pd (bottom) at code 0 at the three
   corners, on transistors.

6 Leaf schematics
-----------------

The eight leaf cells are drawn in xschem, and their plots are made from
the sheets by ``make svg``.

- `vga_bias <schematics/vga_bias.svg>`__: delta-VBE cross-quad bias with
  start-up and power-down
- `vga_inbuf <schematics/vga_inbuf.svg>`__: input emitter followers driving
  the ladder tops
- `vga_ladder <schematics/vga_ladder.svg>`__: the P and N rppd tap ladders
- `vga_dac <schematics/vga_dac.svg>`__: 6-bit current DAC with its fixed
  part, setting the ladder current
- `vga_pairs <schematics/vga_pairs.svg>`__: the sixteen npn13G2 pairs with
  their PTAT tails
- `vga_load <schematics/vga_load.svg>`__: cascodes, rppd loads and the PMOS
  sources that the CMFB trims
- `vga_cmfb <schematics/vga_cmfb.svg>`__: output common-mode amplifier
- `vga_outbuf <schematics/vga_outbuf.svg>`__: output emitter followers

7 Layout of the pair array
--------------------------

The pair array is the one drawn block, and every whole-IP figure of
section 4 uses its extraction. Each pair lies in its own row of unit
npn13G2 devices in ABBA order between two dummies, so both devices of a
pair share one centroid, and pairs i and 15 - i sit at equal distances
from the centre of the array. The dummies are diodes on the pin dmy, which
vga_core feeds from pdb through an rhigh resistor, so they conduct about
0.3 uA each while the IP is awake. A binary collector tree on each
side gives every pair the same wire to ca (left) and cb (right). The tails
sit in a row of slots under the pairs, and a column beside the pins holds
the power-down switch of each emitter.

.. figure:: pair_array_layout.png

   Drawn layout of the pair array and its tails, plotted from the GDS
   with the floor-plan layers only (``make layout-png``).

8 Design review and design failures
-----------------------------------

The checks of the plan and of the first cut, with the fix taken for each
case and the row or run that covers it, are given in
`Design review <design_review.rst>`__. The faults met while the circuit
was designed, with their causes and fixes, are given in
`Design failures <design_failures.rst>`__.
