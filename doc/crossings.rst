.. ============================================================================
.. crossings.rst  Corner crossings and their results
.. ============================================================================

Corner crossings
================

The three locked sign-off corners pair the slow process with cold and the
lowest supply, and the fast process with hot and the highest supply, with
the resistor, capacitor and HBT corners following the MOS process. Nagvara
makes every current PTAT from a delta-VBE across an rppd resistor, so its
spacing and gain are resistor ratios and its currents follow temperature
and the resistor corner. The crossings below check the pairings that the
locked set leaves out. They are run outside CI, once before the corners
close, with

    make crossings

which runs each block's shortest bench once at each crossing, four runs at
a time, and writes build/crossings/summary.md. A run that gives no figure
is written there as FAILED with the reason that signoff printed, and the
command then exits with an error.

1 Crossings
-----------

The crossings are defined as corners in signoff/crossings.toml, which
includes the sign-off configuration and its locked limits unchanged and
adds only the corners in the following table. The first three move
temperature or supply against the process. The last two take the locked
fast and slow corners and move the resistors and capacitors to the other
extreme, with the MOS and HBT corners kept.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 8 8 8 25

   * - Corner
     - Process
     - Vdd (V)
     - Temp (C)
     - res
     - cap
     - hbt
     - Crossing
   * - ss_3v15_85c
     - ss
     - 3.15
     - 85
     - wcs
     - wcs
     - wcs
     - slow, hot
   * - ff_3v45_m20c
     - ff
     - 3.45
     - -20
     - bcs
     - bcs
     - bcs
     - fast, cold
   * - ff_3v15_85c
     - ff
     - 3.15
     - 85
     - bcs
     - bcs
     - bcs
     - fast, hot, low supply
   * - ff_3v45_85c_rwcs
     - ff
     - 3.45
     - 85
     - wcs
     - wcs
     - bcs
     - slow passives, fast transistors
   * - ss_3v15_m20c_rbcs
     - ss
     - 3.15
     - -20
     - bcs
     - bcs
     - wcs
     - fast passives, slow transistors

2 Benches
---------

Each block is exercised by the shortest bench of the sign-off set that
reaches it. Every bench runs once at each crossing through
``signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0``,
in its own folder under build/crossings. The benches whose row names
several codes run at code 0 only. The benches, the blocks they reach and
their time in one run at tt_3v30_27c are given in the following table. The
times of the first five come from ``signoff sim signoff/vga.toml`` on
commit 084fc45, and that of noise from one point of a run of three points
in 125 s on commit 493b068. No bench took over 5 minutes, so none was left
out.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 12 12

   * - Bench
     - Blocks
     - Row read
     - Code
     - Time at tt (s)
   * - sleep
     - bias power-down and the sleep ties of every block
     - sleep
     - 0
     - 22
   * - wake
     - bias core, rails, CMFB, whole signal path
     - wake
     - 0
     - 97
   * - spacing
     - ladders, DAC
     - spacing
     - 0 to 63
     - 161
   * - hd3
     - pairs, load, output followers
     - hd3_top
     - 0
     - 67
   * - noise
     - input followers, ladders, DAC, pairs, load
     - noise
     - 0
     - 42
   * - power
     - every supply current, awake
     - power
     - 0
     - 50

The times include the extraction of the pair array that each run makes in
its own folder. The machine was shared with other simulations at the time,
so they are a guide only.

3 Results
---------

The following table gives the figures of ``make crossings`` run on the
circuit of commit 493b068. Every figure comes from ngspice on the schematic
netlists of seven cells with the extracted pair array (vga_pairs), as
signoff sim reports. Each figure is marked against the sign-off row that
the bench feeds. The power row binds at tt_3v30_27c only and the sleep row
at ff_3v45_85c only, so at the crossings their marks are for information.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 14 14

   * - Row
     - ss_3v15_85c
     - ff_3v45_m20c
     - ff_3v15_85c
     - ff_3v45_85c_rwcs
     - ss_3v15_m20c_rbcs
   * - spacing row, at most 2.5 kT/q
     - 2.397, met
     - 2.462, met
     - 2.452, met
     - 2.408, met
     - 2.45, met
   * - wake row, at most 1 us
     - 0.55, met
     - 0.47, met
     - 0.455, met
     - 0.48, met
     - 0.55, met
   * - hd3_top row, at most -45 dBc
     - -51.18, met
     - -49.76, met
     - -50.47, met
     - -51.06, met
     - -49.61, met
   * - noise row, at most 5 nV/rtHz
     - 4.69, met
     - 3.508, met
     - 4.216, met
     - 4.593, met
     - 3.583, met
   * - power row, at most 23 mW (tt only)
     - 19.33, within
     - 18.5, within
     - 23.78, over
     - 21.43, within
     - 16.71, within
   * - sleep row, at most 2 uA (ff_3v45_85c only)
     - 0.00094, within
     - 0.0008, within
     - 0.004, within
     - 0.0051, within
     - 0.00021, within

All thirty runs gave a figure, and every figure of a binding row meets it.
The spacing at ff_3v45_m20c (2.462 kT/q) is close to the worst locked
corner.

The noise is highest with the slow process and wcs passives at 85 C
(4.69 nV/rtHz at ss_3v15_85c), where the ladders' thermal noise and the
resistances are largest. No locked corner reaches that pairing, so the
project's own row noise_slow_hot holds the noise bench there in CI, at
3.15 V and 3.45 V.

Commit b468947 adds a 2 pF capacitor on the gate line of the DAC's fixed
sinks (design failures, section 31), which changes no settled figure. With
it the wake bench at ss_3v15_85c gave 0.545 us (signoff sim, code 0). The
other crossings were not run again after that change.

Power at ff_3v15_85c is 23.78 mW, over the figure of the power row. The
row binds at the typical corner only, but the PTAT currents are highest
when hot, so power at the locked ff_3v45_85c corner, which no row
measures, is expected to be higher still.

4 Run times
-----------

The wall time of ``make crossings`` was about 13 minutes on 8 cores
shared with other simulations. The time of each run, in minutes and
including its extraction of the pair array, is given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Bench
     - ss_3v15_85c
     - ff_3v45_m20c
     - ff_3v15_85c
     - ff_3v45_85c_rwcs
     - ss_3v15_m20c_rbcs
   * - spacing
     - 3.5
     - 3.2
     - 6.2
     - 3.6
     - 2.6
   * - wake
     - 1.8
     - 1.5
     - 2.5
     - 1.8
     - 1.4
   * - hd3
     - 1.1
     - 1.0
     - 1.9
     - 1.1
     - 0.9
   * - noise
     - 1.9
     - 1.9
     - 1.9
     - 1.7
     - 1.9
   * - power
     - 0.8
     - 0.8
     - 1.6
     - 1.0
     - 0.8
   * - sleep
     - 0.3
     - 0.2
     - 0.4
     - 0.3
     - 0.3
