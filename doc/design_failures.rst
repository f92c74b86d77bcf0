.. ============================================================================
.. design_failures.rst  Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each failure met while the first cut was designed is noted below with its
cause and fix. The figures are from block testbenches on the schematic, with
ideal stand-ins for the neighbouring blocks, unless a note says otherwise.

1 DAC: spacing high at code 0
-----------------------------

With IL0 sized by hand (w = 34.56 um, 108 uA by the unit ratio) the spacing at
code 0 came out at 0.513 kT/q against 0.50. The sinks run about 1 % above the
diode current because their drains sit 0.2 V to 0.7 V above it, and the pair
base currents add to the ladder current. IL0 was cut to w = 33.67 um from the
measured tap voltages, which gives 0.500 kT/q at typical.

2 DAC: spacing at the slow corner over 2.5 kT/q
-----------------------------------------------

With an ideal bias current that did not follow the resistor corner, code 63
gave 2.61 kT/q at the slow corner, because rppd is 8.8 % high at res_wcs. The
spacing is IL times Rseg, so the bias current must be made across an rppd
resistor for the product to be a resistor ratio. With the bias scaled that
way the slow corner gives 2.40 kT/q.

3 Load: HD3 of -47 dBc from the PMOS sources
--------------------------------------------

The first PMOS load sources used the bias unit (w = 16 um, l = 2 um), which
leaves saturation at about 0.32 V (0.38 V at the fast corner). At 1 Vpp the
load node comes within 0.30 V of vcc, so both the fixed and the trim sources
went into triode and the output path alone gave -47 dBc. Wide units with a
low overdrive (w = 96 um, l = 1 um for 25 uA) fix it, and the fixed part is
mirrored from vbp through a turnaround. The path then gives -71 dBc.

4 Load: output follower past 1.6 V on wake
------------------------------------------

The gates of the fixed PMOS part, about 7 pF, were slewed by 50 uA while the
tails were already on, so the load nodes fell 0.9 V below vcc and an output
follower reached 1.614 V. The turnaround now carries 200 uA with l = 1 um and
the CMFB tail is 100 uA, which holds the follower at 1.48 V on wake.

5 CMFB: phase margin of 41 degrees
----------------------------------

The 50 kOhm sense resistors and the amplifier input made a pole near the
loop's unity-gain frequency. Each sense resistor (now 100 kOhm) is bypassed
by a MIM capacitor, which gives 71 degrees at typical.

6 CMFB: loop off at -20 C with res_bcs
--------------------------------------

A fixed PMOS part of 14 units already exceeded the load current needed cold
with low resistors, so the trim sat at zero and the loop had no gain. The
split is now 10 fixed and 15 trim units.

7 Output follower past 1.6 V on overload
----------------------------------------

With a 1 kOhm collector resistor the output follower reached 1.593 V on a
clamped overload at the slow corner, too close to the limit. The resistor is
1.2 kOhm, which gives 1.538 V.

8 Bias: start-up latch and the operating point
----------------------------------------------

The first start-up of vga_bias was a latch, set in power-down and cleared
once vbn rose. At the slow corner a plain diode start-up had not started the
core, and the latch fixed that. In DC, however, the latch makes the off state
a valid solution, and ngspice's operating point of the bias either failed or
landed there. The latch was replaced by a start-up with no memory: a weak
pull-up (0.5/20 um pmos, on while pd is low) holds the gate of the start-up
switch high, and an nmos on vbn pulls it low once the core runs. The off
state is then no solution, and the bias, and the bias with any one of its
neighbours, find their operating points in ngspice.

9 Whole IP: no awake operating point in ngspice
-----------------------------------------------

The whole IP with pd low has no operating point in ngspice while the CMFB
loop is closed in DC. Gmin stepping, source stepping and the transient
operating point all fail, and ngspice names the cross-quad core (Q1) at the
last step, which is where the failure ends and not its cause. The cause is
the closed output common-mode loop. Near the operating point cmout moves
about 235 times as fast as cmin, and a few mV off it cmout goes to a rail and
the signal path saturates, so the Newton iterates leave the region that
converges. With the loop broken in DC and cmin held at its closed-loop
value, the whole IP with its real bias converges with gmin stepping. ngspice's
transient operating point (optran) reaches the right node voltages but leaves
a wrong small-signal state (a differential gain of 0.034 instead of 16 at
tt), so it cannot serve .noise or .ac.

The noise and cmfb benches therefore break the loop in DC
(benches/include/cmbreak.sp). A wake transient from pd with the loop closed
gives the trim voltage, the analysis runs with cmin held there and the loop
closed for AC through 1 F, and the bench prints the residual cmout - cmin
(cm_error_mv, at most 1.1 mV in the runs of the CI run of 2026-12-23 that
gave figures). With cmin set by a secant step instead, the node voltages at
tt agreed with the wake transient within 0.1 mV and the differential gain at
1 MHz was 16.15 (24.2 dB), as in the transient benches. The secant step
needs a second operating point 0.1 mV off, which failed at ss_3v15_m20c, so
the benches use the settled trim voltage alone and print the residual. The
first try of the wake run also stalled at its first time step, because 1 F
and 1 GH were in circuit, so both stay small in the wake run. The circuit is
unchanged, and the other figures still come from transients.

At ff_3v45_85c the cmfb bench still gives no value, because the
powered-down operating point before its wake transient fails. The same
fault voids the startup run at ss, two vce runs and 1 to 4 of the 20
samples of each mismatch row in that CI run, and signoff noted that in the
vce bench an operating point converged only through ngspice's transient
fallback. These runs are listed in signoff/pending, and the powered-down
operating point is the next fault to find.

10 Pairs past 1.6 V at wake
---------------------------

The vce bench at the typical corner, 3.45 V and -20 C gives 1.93 V on the
centre pairs (code 63, input common mode 2.4 V) about 180 ns after pd
falls. The bias releases the tails once the cascode base is below 2.85 V,
but with no current in the cascodes their emitters sit only about 0.3 V
below the base, so X is near 2.55 V when the pair emitters fall to 0.6 V.
A threshold on the cascode base cannot fix it, because the base settles at
2.60 V. The cascode emitters must be pulled down before the tails turn on,
for example by a small sink of about 10 uA on each X node from vbn, which
rises before vbt.

vga_load now has such a sink on xp and xn (MKP and MKN, 3.2/2 um HV nmos
on vbn, 10 uA each), so X follows vcb down a full VBE below it before the
tails are released. When pd rises, the sinks go off with vbn about 1 ns
before the tails, and the pairs stay below 1.26 V on that edge. The
figures of the vce bench on the schematic at tt, 3.45 V and -20 C, over
both input common modes, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device and state
     - Before (V)
     - After (V)
   * - Pairs at wake, worst case (code 63)
     - 1.933
     - 1.129
   * - Pairs in any state, worst case
     - 1.933
     - 1.251
   * - Pairs on the 1.2 Vpp overload, code 0
     - 1.224
     - 1.062
   * - Cut-off cascode on the 1.2 Vpp overload, code 0
     - 1.584
     - 1.581
   * - Cascodes at wake, code 0
     - 1.659
     - 1.650
   * - Output followers on the 1.2 Vpp overload, code 0
     - 1.774
     - 1.777

The pairs now pass, but the row is still missed by two other devices that
the pair figure had hidden, and neither is moved by the sink. The cascodes
reach 1.65 V as the tails turn on, because X falls to a full VBE below
vcb while the load nodes are still at vcc. The output followers reach
1.78 V on the 1.2 Vpp overload at code 0. Both stay in signoff/pending.
At ss, 3.15 V and -20 C the row gives 1.796 V at code 0 before and after,
which the sink does not move. At ff, 3.45 V and 85 C it falls from
1.818 V to 1.552 V and is met.

11 Whole IP: powered-down operating point
-----------------------------------------

With the ladder tops, collector buses, cascode base and outputs tied in
power-down, the whole-IP .op at tt, -20 C, 3.15 V still went through
gmin and source stepping to the transient fallback. A .nodeset on groups
of nodes, taken from the solved point, showed two causes. The gate line
pref of the fixed PMOS load part was held only by its own diode-connected
device at zero current, and a nodeset on pref alone made the .op converge.
It is now tied to vcc by a PMOS on pdb. The output followers then still
failed through their self-heating nodes ("temperature limiting function
received NaN"), and a nodeset on their two thermal nodes alone made the
.op converge. Tying the outputs to vcc through weak 1/5 um devices in place
of 2/0.45 um ones, so that no Newton step can drive a large current
through the followers, lets source stepping finish there. In the scratch
runs of this change the .op converges with no stepping at the three
locked corners and through source stepping at tt, -20 C, 3.15 V, but at
tt, -20 C, 3.45 V it still needs the transient fallback, which affects the
vce runs at that supply. PMOS ties on the CMFB tail and mirror nodes were
tried as well. They made the tt, 27 C .op fail, so they were taken out.

12 Bias: cascode base against the supply
----------------------------------------

vcb came from a VBE chain referred to ground and sat at 2.60 V at every
supply, so at 3.45 V the cascodes saw vcc - X, about 1.65 V, while the load
nodes were still at vcc at wake. vcb is now vcc less the drop of the 25 uA
PTAT replica current in 23 kOhm of rppd, buffered by the existing PMOS
follower pair. X then moves 1 V/V with the supply and its temperature
coefficient nearly cancels, since the PTAT drop rises as VBE falls. The
detector that held the tails off until vcb had come down from vcc is gone,
because vcb now starts from the input, below its final value.

13 Output follower on a clamped overload
----------------------------------------

Cold, the follower's sink cannot follow the clamped edge of a 1.2 Vpp
overload, so the follower cuts off and its collector rises to vcc. The
collector resistor is now 1.8 kOhm with 10 pF to vcc, which holds the
collector through the short cut-off.

14 Whole IP: awake operating point still not plain
--------------------------------------------------

An error amplifier whose output node carries a diode-connected PMOS, 1/90
of a trim side, was built for the CMFB, so that the trim sources mirror its
output current and the loop gain is about gm times 90 times RL. In single
signoff sim runs of the cmfb bench on the schematic it gave 28.3 dB and
72.7 degrees at tt and 28.5 dB and 70.8 degrees at ff, with the output
common mode at 1.94 V and 2.15 V, but the awake .op converged there only
after gmin stepping, and at ss it did not converge at all. With the loop
open and the trim gates held by a source, the whole IP at tt converged at
some trim voltages and failed at others, each failure with a NaN on an
npn temperature node. Loop gain is therefore not the only cause, and the
self-heating nodes (section 11) are the next suspect. The benches keep
their transients and the DC break of the loop, and the circuit keeps the
first CMFB amplifier.

15 Pair array layout: tap line too close to the emitters
--------------------------------------------------------

In the first drawing the P tap line ran 0.23 um from the npn13G2 emitter
pads, which broke rule M2.e and loaded each P tap with 25 fF to the pair
emitter against 2 fF on the N taps. Both tap lines now come down on
Metal1 stubs to Metal2 lines clear of the emitter, which balances the taps
at about 30 fF each. Magic exits 0 after a Tcl error, so the layout target
deletes the GDS first and checks both the log and the new GDS.

16 Pair array: emitters held by leakage in power-down
-----------------------------------------------------

In power-down the pair bases sit at the input common mode through the
ladders while the tails are off, so the sixteen emitters were held only by
junction leakage. Each emitter is now tied to its own P tap by an
sg13_hv_pmos (w = 2 um, l = 0.45 um) on pdb. The switches are drawn as one
column beside the pins, the same for every row. ``make signoff-pairs`` on the
extracted array gave SIGNOFF PASS, with array_bandwidth of 2331 MHz at ss.

17 Whole IP: powered-down operating point with mismatch
-------------------------------------------------------

With the kit's mismatch models the powered-down .op still failed in
nearly every sample. Scratch runs at tt with one model group drawn at a
time showed that resistor or npn mismatch alone is enough, and MOS or
capacitor mismatch alone is not. Drawing the npn mismatch in one cell at
a time pointed at vga_inbuf, whose cascode emitters (collector_p and
collector_n) sat at 2.97 V, held only by junction leakage. A further
search of the solved point found three more such nodes: nref of the load
reference (0.13 V), and the CMFB tail (2.67 V) and mirror (3.30 V). The
CMFB tail and mirror are now tied to vcc by PMOS on pdb and nref to ground
by an NMOS on pd, at no supply current.

The cascode emitters are not tied yet. A PMOS from each to vcc put vcc
less the falling follower emitter across the follower as pd rose (1.84 V
at 3.45 V in the vce bench). A PMOS to its input instead avoids that, but
with either tie the awake .op of the noise and cmfb benches, with the
loop broken in DC, no longer converged at ss. A scratch copy of the noise
run at ss without the tie, and with a .nodeset of cmout at its held
value, gave 4.20 nV/rtHz. The ties wait for the awake operating point of
section 14. Without the tie and without that .nodeset, the clean-clone CI
run of 2026-12-23 still found no awake .op for noise and cmfb at ss, so both
rows now have a value at ff only.

With all four nodes tied in a scratch copy, and with test resistors from
each pair emitter to its base, the .op with every model group drawn still failed in 3 of 3 seeds.
Turning self-heating off on every npn13G2 (selft=0, in a scratch copy
only) made it converge in 3 of 3, and turning it off everywhere except
the pair array did not. Even four grounded npn13G2 start with "temperature
limiting function received NaN" and need gmin stepping, so the remaining
failure is numerical, in the kit's npn self-heating at zero power together
with its 10 % area draws, and does not point at another loose node.

The transient benches no longer start from that point. Their sources
begin at zero, so the first operating point of each transient is trivial,
and the supply and the input common mode rise together in 20 ns with pd
high (benches/include/supply.sp). The powered-down state that follows is
the same circuit state, reached by integration. In a signoff sim run of
the hd3 bench at tt with all 20 samples, every one of the 60 mismatch runs
gave a value, and the codes bench gave values in all 20 samples (both
with the cascode emitters tied to vcc). The sleep bench keeps its
powered-down .op, which converges at the three locked corners. The noise
bench now takes its wake run from the ramped supply too, and the cmfb
bench keeps its powered-down start (section 18).

18 Whole IP: awake operating point, third attempt
-------------------------------------------------

Scratch runs of the whole IP at code 0, awake, with the CMFB loop closed
and a plain .op (gmin and source stepping allowed, the transient fallback
counted as a failure) looked for the part of the circuit that defeats
Newton. Every figure below is from such a run on the schematic.

.. list-table::
   :header-rows: 1

   * - Change, in a scratch copy only
     - tt, 3.3 V, 27 C
     - ss, 3.15 V, -20 C
     - ff, 3.45 V, 85 C
   * - None
     - fails
     - fails
     - fails
   * - Self-heating off on every npn13G2 (selft=0)
     - dynamic gmin
     - fails
     - true gmin
   * - Self-heating off everywhere but the bias
     - fails
     - not run
     - not run
   * - Self-heating off in the bias only
     - stopped unfinished
     - dynamic gmin
     - fails
   * - Ideal sources in place of vga_bias
     - fails
     - plain Newton, 24.12 dB
     - not run
   * - Loop open, trim gates held at 2.545, 2.553 and 2.560 V
     - fails at each
     - not run
     - not run
   * - 20 kohm at the error amplifier output (lower loop gain)
     - fails
     - fails
     - fails
   * - Clamp diodes removed, with and without the 20 kohm
     - fails
     - fails
     - fails

With self-heating on in one block only, the bias alone, or the load's
cascodes and clamp together, were enough to fail at tt, while the input
followers, the output followers or the pair array alone converged. In the
bias, self-heating on any one of its four quad groups, or on its two
diodes, was enough. The ngspice options itl1 = 2000, gminsteps = 100,
srcsteps = 100 with noopiter, rshunt of 1e12 and 1e9 ohm, gmin = 1e-10,
klu, pivrel = 1e-2, and optran with a 1 us supply ramp gave no plain
operating point at tt or ss either.

A single npn13G2 held by sources at a base-emitter voltage between -0.5 V
and +0.05 V needs gmin stepping even alone, and with self-heating on it
prints "temperature limiting function received NaN"; at 0.3 V it
converges at once. In the awake IP at tt the only npn near 0 V are the two
clamp diodes, which sit at exactly 0 V at balance; every other npn is at
0.62 V or more.

No single block or option makes the awake .op plain at the three
corners. The failure follows the kit's npn self-heating in the
regenerative bias core together with the loop, and it moves from corner
to corner with small changes, so it reads as numerical rather than as a
second state of the circuit. This is the third recorded attempt, after
sections 9 and 14, so the awake .op stays in signoff/pending
(cmfb-dc-state), and the benches keep their transients.

The noise and cmfb benches, which hold the loop open in DC at the trim
voltage of a wake run, started that wake run from the powered-down .op.
The noise bench now starts it from the ramped supply of
benches/include/supply.sp like the transient benches. In the clean-clone
CI run of fb5a89e, on the extracted array, noise at ss, 3.15 V, -20 C
then gave 4.197 nV/rtHz (cm_error_mv -0.57), where the run of 2026-12-23
gave no value, and 4.586 nV/rtHz at ff as before; at tt the measuring
.op still fell back to a transient and the run was stopped at 30
minutes. The cmfb bench had the same change, which gave 68.2 degrees at
ff in a signoff sim run on the schematic but no operating point at ff in
that CI run on the extracted array. The cmfb bench therefore keeps its
wake run from the powered-down .op, with which a signoff sim run at ff on
the extracted array and the clean-clone CI run of 2f84fbb gave 68.2
degrees again; at ss and tt it still has no value. A .nodeset of cmout at the held trim voltage, tried in signoff sim
runs on the schematic, made noise at ss fail again and was dropped.

19 Input followers: collector nodes in power-down, third tie
------------------------------------------------------------

The collector nodes of the input followers (collector_p and collector_n)
are still held only by junction leakage in power-down (section 17). A
third tie was tried: an rhigh resistor of 195 kohm (w = 0.5 um,
l = 60 um) from each to vcc, which draws no current in power-down and
4 uA awake, under 1 % of the follower. With it the sleep bench at the
crossing ss, 3.15 V, -20 C with res bcs found its powered-down .op
(0.00015 uA), and noise at ss, -20 C, 3.15 V was unchanged at
4.198 nV/rtHz. But the vce bench at tt, 3.45 V, -20 C gave 1.759 V at
code 0 and input common mode 2.4 V, where the clean-clone CI run of
2026-12-23 gave at most 1.579 V in all twelve vce runs without it, so the
resistor was taken out again (signoff sim runs of vce, sleep and noise
on the schematic). With a PMOS to vcc (1.84 V at 3.45 V), a PMOS to the
input (no awake .op at ss) and this resistor, three ties have now been
tried, and the nodes stay in signoff/pending.

20 Model bench: array collectors at the cascode base voltage
------------------------------------------------------------

The first cut of the model bench held the array's collectors at vcb,
the cascode base voltage, in the block run that reads the ladder taps.
The pairs then sat at 1.86 V collector-emitter voltage instead of about
1.0 V, their base currents loaded the ladders less, and the tap span at
code 0 came out 96.1 mV against 97.3 mV with the collectors where the
cascodes hold them. The model's gain was 0.38 dB above the transistors'
at code 0 and 0.13 dB above at code 56 (tt, nominal, runs of the bench
by hand on the schematic with the extracted array). The bench now takes
the collector voltage from the load run, where the cascode emitters
carry the array's rest current, and the largest gain difference over the
64 codes fell to 0.045 dB in the same setting.

A later cut swept the load table only to the array's rest current. In 4
of 20 mismatch samples at tt (signoff sim of the model bench) the sum of
the pair currents came out a few microamperes above it, the HD3 search
drove the array past the end of the table, and the run failed with "the
array current leaves the load table". The load run now sweeps to 1.5
times the rest current, and sample 11, rerun by hand, gave its figures.

21 Model bench: no DC solution of the self-biased blocks
--------------------------------------------------------

Block runs that held the bias core by its own DC solution failed:
the front end and the pair sweeps stopped with "Transient op failed,
timestep too small" at tt. The bias block is therefore started alone
from a ramped supply in a 2 us transient, and its settled outputs hold
the other blocks' bias pins through sources. A run whose bias core stays
off (vbt below 0.3 V) fails.

The transistor gain at every code could not come from .op and .ac
either, because the awake IP has no plain operating point (section 18).
Node voltages taken from the end of a wake transient and given as
.nodeset let the .op converge, but only by source stepping, in 137 s at
tt, and a DC sweep of the code from there fell back to gmin stepping at
each code and was stopped after 15 minutes. The bench instead steps the
whole IP through the 64 codes in one transient after its wake, with the
input at +1 mV and then -1 mV for 60 ns each at every code, and takes
the low-frequency gain from the settled halves (154 s at tt). The
settled halves move by less than 2e-5 of the step in their last 20 ns.

22 Model HD3 at codes 32 and 63 when cold
-----------------------------------------

The model's HD3 at codes 32 and 63 at ss_3v15_m20c was 26 to 29 dB under
the transistors' because the model was static, and the missing term grows
with the tone. The hd3 bench on the schematic at ss_3v15_m20c, with the
tone moved in scratch copies of the deck and the output held at 1 Vpp,
gave the following figures.

.. list-table::
   :header-rows: 1

   * - Tone
     - Code 32
     - Code 63
   * - 1 MHz
     - -72.0 dBc
     - -69.5 dBc
   * - 2 MHz
     - -67.9 dBc
     - -64.6 dBc
   * - 5 MHz
     - -63.1 dBc
     - -60.3 dBc
   * - 10 MHz
     - -59.2 dBc
     - -57.4 dBc

At 5 MHz and code 32, copies of the run with one part changed at a time
left the figure within 0.4 dB when self-heating was turned off in every
npn13G2, when the load's PMOS junctions or the clamps were removed, when
the 2 pF loads were cut to 1 fF, when the CMFB loop was held after
settling, and when the transit time or the collector-base capacitance of
every HBT was cut to 1 %. The output path driven by ideal currents gave
-78.8 dBc against -79.3 dBc from its DC table. The front block driven by
the tone gave an array current HD3 of -67.3 dBc, against -85.3 dBc when
the taps were driven by ideal sources. Cutting the pairs' base-emitter
capacitance to 1 % gave -68.2 dBc, and holding vbt by a source gave
-67.2 dBc.

Two terms are therefore at work, and both are in proportion to the
slope of the input. The taps lag the pins by 500 to 750 ps, most at the
middle of the ladders, and the lag changes by up to 200 ps as the pairs
steer, because their base charge loads the ladders. The pairs then see
the tone at different phases, and the cancellation of their third
harmonics is lost. The pairs' emitters also couple into vbt through the
tails, and the bias cell holds vbt only weakly, so every tail current
moves with the slope. The model now takes both in to first order. Pair k
sees v - lag_k(v) dv/dt, and every tail current is scaled by
1 + coupling(v) dv/dt. Both come from the block run ramps of the model
bench, in which the front block runs on its own bias cell and the input
is ramped across +-0.3 V and back at every code. The model bench against
the hd3 bench, both on the schematic at 5 MHz with the npn clamp, gave
the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, model and transistors
     - Code 32, model and transistors
     - Code 63, model and transistors
   * - tt_3v30_27c
     - -51.79 and -51.93 dBc
     - -66.82 and -67.76 dBc
     - -64.49 and -65.96 dBc
   * - ss_3v15_m20c
     - -49.18 and -49.37 dBc
     - -64.39 and -63.14 dBc
     - -63.51 and -60.27 dBc
   * - ff_3v45_85c
     - -50.80 and -50.65 dBc
     - -57.21 and -57.65 dBc
     - -58.51 and -60.10 dBc

The model meets the transistors within 1.6 dB everywhere except at code
63 at ss_3v15_m20c, where it is 3.2 dB under. At 0.2 MHz the transistors
still give -76.8 dBc at code 32 against -88.6 dBc from the model. That
term is in none of the block runs and is left open in signoff/pending.
It bears on no row, since model_hd3 is judged on the model.

23 Whole IP: awake operating point, fourth attempt
--------------------------------------------------

Scratch runs of the whole IP (code 0, inputs at 2.5 V, pd low) took the
steps below in turn. Each figure is from one such run at the corner
named, on the schematic unless it says the extracted array.

Attempt 1 was the clamp. The load's two clamp diodes (npn13G2, QDP and
QDN) sat at exactly 0 V at balance. An .op seeded with .nodeset from the
end of a 2 us wake transient converged in plain Newton in 1 to 3 s at
tt, ss and ff once the two diodes were deleted, with self-heating on or
off. With the diodes in place the same seeded .op needed gmin stepping
(15 to 35 s, self-heating off) or failed (self-heating on) at tt and ff.
An npn held a little forward does not help: on the hbt_bcs card at 85 C
a lone npn13G2 with Vce at 0 needs gmin stepping up to a Vbe of about
0.5 V. A clamp whose npn rested at 0.28 V to 0.42 V (bases one VBE above a
reference 0.9 V below vcc) converged at tt and ss but not at ff, and
moved HD3 at code 0 at ff by 1.05 dB. An hv PMOS diode is too soft when
hot (4 uA at 0.5 V at ff for 20u/0.45u). Two HV nmos diodes with their
bulk on gnd (400u/0.45u) were tried last. The body effect of the 2.6 V to
2.9 V load nodes lifts their threshold, so at 0.5 V, the peak difference
at 1 Vpp, they pass 2 nA at ff, and 1 mA at 0.95 V (ff) to 1.1 V (ss).
In signoff sim runs on the extracted array they improved HD3 at code 0 at
ff from -50.65 to -50.93 dBc, left it at -49.39 dBc at ss, gave 18.69 mW
at tt and 0.0042 uA asleep at ff, but the softer knee when cold raised
vce on the 1.2 Vpp overload at ss to 1.690 V at 3.15 V and 1.709 V at
3.45 V (code 0), over the 1.6 V row, and their capacitance cut the
bandwidth at ss from 101 to 84.3 MHz. The npn clamp diodes were therefore
kept.

Attempt 2 was self-heating. The dissipation of each npn13G2 at tt, read
from the seeded .op (instance parameter p), is given in the following
table, with the rise for the kit's thermal resistance (11.3 kK/W for
Nx = 1).

.. list-table::
   :header-rows: 1

   * - Devices
     - Power an instance
     - Rise
     - selft
   * - Load cascodes (QCP, QCN)
     - 366 uW
     - 4.1 K
     - 1
   * - Output followers (QFP, QFN)
     - 252 uW
     - 2.8 K
     - 1
   * - Input followers and their cascodes
     - 70 uW
     - 0.8 K
     - 0
   * - Bias core, QD and QM
     - 33 uW at most
     - 0.37 K
     - 0
   * - Pair array, highest instance
     - 11 uW
     - 0.12 K
     - 1

Self-heating stays on where the rise is a kelvin or more and the power
moves with the signal. The input followers carry a fixed current at a
nearly fixed Vce, so their 0.8 K rise is common to both sides and moves
no figure. The pair array keeps the kit's default, because its extracted
netlist, on which every whole-IP row runs, carries Nx alone. In signoff
sim runs of the hd3 bench at ss_3v15_m20c on the extracted array, with
the old clamp, turning self-heating off in the bias core and the input
followers moved HD3 from -49.351 to -49.376 dBc at code 0 and from
-59.801 to -59.822 dBc at code 63, against margins of 4.4 and 14.8 dB.
From the default start, with the clamp diodes deleted, self-heating off
everywhere made the .op converge by true gmin stepping at ss and ff (11
and 13 s) but not at tt. A seeded .op with self-heating on converged in
plain Newton only when the pair emitters and the thermal nodes of the
self-heated devices were seeded too.

Attempt 3 looked for the first NaN. From the default start at tt, with
the clamp diodes deleted and self-heating off, plain Newton reached NaN
on every node within its 100 iterations. With set ngdebug, dynamic gmin
stepping stalled at a gmin of 1.55e-8 S and true gmin stepping at
8.6e-8 S. A homotopy that stalls at tens of nanosiemens has met a turning
point, which points at a regenerative loop whose nodes carry currents of
that order, the bias core and its start-up, rather than at one device.
The N ladder's rppd segments printed "V(i1,c) voltage is greater than
specified by vmax" in the runs that converged at ss and ff as well, so
those warnings are not the cause. The default start therefore stays
unreliable at tt.

Attempt 4 took the operating point in two passes. An include of .nodeset
lines, set by parameters, on the pins, the vga_core nets, the bias core,
the pair emitters, the followers' collectors, the load references, the
CMFB amplifier and the thermal nodes of the self-heated devices, and a
.control include that woke the IP in a 2 us transient from the all-zero
state, set the parameters from its last point, reloaded the circuit and
ran the .op, were written for the ac, codes, noise and cmfb benches and
the model bench (commits 8539888 to f62fa34). Each run stopped with exit
status 1 if the .op was more than 1 mV from the settled transient on
outp, outn, the loop node, vbt, vbn, vbp, vcb or vcm. On the schematic,
with the clamp removed in scratch netlists, every such .op converged in
plain Newton and agreed within 2e-5 mV, at tt (noise 4.39 nV/rtHz, cmfb
70.1 deg, gain 24.17 dB, range 13.29 dB, codes -0.114 dB, also in three
mismatch samples), at ss (noise 4.20 nV/rtHz) and at ff (noise 4.59
nV/rtHz, cmfb 67.9 deg), each run in under 2 minutes. With the HV nmos
clamp the seeded .op converged in plain Newton in 2 to 4 s at all three
corners (scratch runs, the seed of every subcircuit node at ff). With the
npn clamp it does not, so on the schematic too the seeded .op needs a
clamp that meets vce when cold.

On the extracted array it converged at ss but failed at tt and ff. The
drawn array holds 32 dummy npn13G2, one at each end of each row, with
collector, base and emitter shorted to the substrate ring. Added to the
schematic, these 32 devices alone made the seeded .op at tt fail. A lone
npn13G2 with self-heating on did not converge in plain Newton in any tie
that leaves it off (all terminals at one node, or emitter, collector or
both 1 V to 3.3 V above a grounded base), and the extracted netlist
cannot turn self-heating off. gmin of 1e-11 to 1e-9 S, gshunt of
1e-12 S, rshunt of 1e9 and 1e12 Ohm and spice3 gmin stepping did not
help. Drawing the rows without the dummies broke the kit's substrate tie
rules (pSD enclosure of the ring's Activ, 0.20 um), which the script
cannot mend with the diffusion layers that Magic offers. The benches
therefore keep their transients and the DC break of the loop. The next
step is a dummy that conducts a little: the dummies as diodes in series
stacks of six from pdb to gnd would sit near 0.55 V a junction awake and
carry nothing in power-down. This is the fourth recorded attempt, and
the awake .op stays in signoff/pending.

24 Input followers: collector nodes in power-down, fourth tie
-------------------------------------------------------------

A fourth tie of collector_p and collector_n was tried: an HV PMOS on pdb
from each to its own input, as the ladder tops are tied. The cascode of
each follower (QCp, QCn) has its base at vcc, so with its emitter held at
the input it conducts from vcc into the input source, and the sleep bench
at ff_3v45_85c gave 167.5 uA (signoff sim on the schematic). The tie was
taken out. A tie that holds these nodes must also take the cascode base
off vcc in power-down, for example a PMOS from vcc on pd and a PMOS to the
input on pdb at that base, and the nodes stay in signoff/pending.

25 Whole IP: awake operating point, fifth attempt
-------------------------------------------------

Lone-device runs on the kit's card (plain Newton, one npn13G2 held by
sources) set the bounds for any clamp. On hbt_bcs at 85 C a device needs a
VBE of about 0.45 V to 0.5 V to converge, with Vce at 1 V or as a diode,
against 0.3 V at 27 C. A clamp that rests that far forward passes several
microamperes at the 0.5 V signal peak when hot, so no npn clamp can both
converge and stay quiet. With self-heating on, a lone npn13G2 at 70 C or
above failed even when forward-biased by a source, unless its thermal node
was given a .nodeset, and the extracted array renumbers its 512 thermal
nodes.

Four changes were made together and are kept on the branch
operating-point, not in the product:

* The array's 32 dummies became diodes on a new pin dmy, fed from pdb
  through an rhigh of about 266 kOhm (10 uA in all at tt, 0.31 uA and a
  VBE of 0.635 V each, nothing in power-down). Its run of
  signoff/pairs.toml ended SIGNOFF PASS, with the dummies matched in LVS.
* The clamp became the emitter-base junction of eight substrate pnp
  (pnpMPA, 2 um by 2 um) a side, whose Gummel-Poon card converges at 0 V.
  A side passes 10 uA at 0.63 V (85 C) to 0.80 V (-20 C) and 1 mA at
  0.78 V to 0.92 V, from DC sweeps of the devices alone.
* The pnp's collector is the substrate, so about half the clamp current
  leaves the high load node to ground and pulls the load common mode down
  on a clamped edge. On the 1.2 Vpp overload at ss, -20 C, 3.15 V the
  output followers reached 1.624 V. Raising their sinks from 0.3 to
  0.4 mA gave 1.444 V in that run, and a 20 pF collector bypass instead
  gave 1.554 V (signoff sim runs on the extracted array).
* nagvara.settle ran the noise and cmfb benches in two ngspice runs: a
  2 us wake from the all-zero state whose every node voltage, thermal
  nodes included, was written with wrnodev, then .nodeset of all of them,
  .op, and a stop if the .op was more than 1 mV from the wake on the check
  nodes or fell back to a transient.

With these, the seeded .op converged in plain Newton at tt, ss and ff on
the extracted array, within 0.005 mV of the wake. The clean-clone CI run
of d4ace03 (.ci/run, exit 2) gave noise of 4.39, 4.19 and 4.58 nV/rtHz and
a CMFB phase margin of 70.0, 73.6 and 68.1 deg at tt, ss and ff, vce of
1.559 V at worst over the twelve runs, and 19.40 mW at tt. It ended
SIGNOFF FAIL for two reasons. HD3 at ff_3v45_85c fell to -45.35, -48.92
and -49.69 dBc at codes 0, 32 and 63 (-50.65, -57.71 and -60.27 dBc before),
because 0.4 mA through the followers' 1.8 kOhm collector resistors (0.72 V)
takes them close to saturation when hot, and an earlier check of that
change had been run at ss only. The model bench's output-path run failed
its .op in 6 of its 20 samples at tt, so model_hd3_mismatch had no value.
The product therefore stays as it was.

On the branch operating-point-bypass the sinks are back at 0.3 mA and the
collectors have 20 pF. In signoff sim runs on the extracted array HD3 at
ff returned to -50.68, -57.71 and -60.28 dBc at codes 0, 32 and 63, and
vce was 1.554 V at ss, -20 C, 3.15 V. The model bench still failed its
output-path .op in 6 of 20 samples at tt ("trouble with xload.xqcp[3]"),
so that failure comes with the pnp clamp in the block run of load and
followers, which needs a seeded .op of its own, or the clamp another
device, before the attempt can go to CI.

An .op at a code far from 0 does not converge in plain Newton from the
code-0 seed. In the clean-clone CI run of 035765e the ac bench's code-63
.op at ss_3v15_m20c fell back to a transient, and in a scratch run at tt
codes 1 and 2 converged in 4 to 10 s while codes 31 to 63 each needed
source stepping (about 110 s a code). A DC sweep of the code did not
finish in 15 minutes, since its first point fails Newton from the seed,
and bits made with floor() in a behavioural source stopped the seeded .op
outright. The gain, range, bandwidth and codes rows therefore need a seed
for each group of codes, each from its own wake.

26 Whole IP: awake operating point, the fifth attempt in the product
--------------------------------------------------------------------

The branch operating-point-bypass (section 25) failed the model bench's
output-path run, a DC sweep of the load and followers fed from current
sources, in 6 of 20 samples at tt. The sweep itself converged, but the
fresh .op of its .noise at zero drive did not ("trouble with
xload.xqcp[3]", a temperature NaN in a self-heated cascode), through gmin
stepping, source stepping and the transient fallback. A .nodeset of 0 on the thermal nodes
of the ten self-heated npn13G2 of the load and followers let it converge in
all six failed samples and in two that had passed, whose load noise
agreed with the earlier runs to nine digits. With that seed,
`signoff sim signoff/vga.toml model --corner tt_3v30_27c --samples 20`
gave model_hd3_mismatch -49.53 dBc at worst, all 20 samples with a value.

The ac bench then takes gain, range and bandwidth from .ac, with a wake
and a seeded .op at each of codes 0 and 63 (nagvara.gain). The code-63
.op from its own wake converged in plain Newton at tt and ss and by true
gmin stepping at ff, within 0.005 mV of the wake, and a corner takes about
a minute (four at ff).

The codes bench was tried the same way, with four wakes (codes 8, 24, 40
and 56) each seeding the sixteen codes about it and the code pins altered
between codes. The first run at ss needed gmin stepping at code 6 and
source stepping at code 7 from the seed of code 8, because the seed held
the code pins and the DAC's switch drives, which follow the code, 3.15 V
from their new values. With those nodes left out of the seed every code
converged in plain Newton at tt, at ss and in 19 mismatch samples at tt
(rise_max -0.115 and -0.113 dB at tt and ss and -0.108 dB at worst over
the samples, 5 to 6 minutes a run, and the 20th sample was not run),
and the model bench's whole-IP gain, taken the same way at 100 kHz, met
the model within 0.026 dB at tt and 0.039 dB at ss. At ff_3v45_85c the
seed code itself and about half of the codes needed true gmin stepping, a
minute or more each. The code-63 .op at ff fails plain Newton even with
the converged solution itself as .nodeset, and with itl1 raised to 2000
(a 10-minute run), and its dynamic gmin stepping stalls at 2.18e-8 S
from that seed as from the default start (attempt 3 of section 23), so the
limit lies in the circuit's equations at 85 C and not in the seed. The codes bench and the model bench's whole-IP gain therefore stay
on their transients.

The signoff sim runs on the extracted array of this state, one bench at
one corner each:

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Bench
     - Figures
     - Corners
   * - ac
     - gain_top 24.15, 24.12, 24.19 dB; gain_range 13.33, 13.29,
       13.37 dB; bandwidth 107.3, 94.1, 122.8 MHz
     - tt, ss, ff
   * - codes (.ac on seeded .op, not kept)
     - rise_max -0.115, -0.113 dB
     - tt, ss
   * - noise
     - 4.39, 4.19, 4.58 nV/rtHz
     - tt, ss, ff
   * - cmfb
     - 70.0, 73.9, 68.0 deg
     - tt, ss, ff
   * - hd3
     - -49.39, -62.91, -60.29 dBc (ss); -50.68, -57.71, -60.28 dBc (ff),
       codes 0, 32, 63
     - ss, ff
   * - vce
     - 1.559 V at worst (tt, -20 C, 3.45 V); every one of the twelve
       runs under 1.6 V
     - all twelve
   * - power, wake
     - 18.72 mW (tt, code 0); 0.445 us (ss)
     - tt; ss
   * - model
     - model_hd3_mismatch -49.53 dBc, 20 of 20 samples
     - tt

The clean-clone CI run of e83b2ef, with the tie of section 27 as well,
gave the same figures for every bench of this table (.ci/run, exit 0 in
3264 s, SIGNOFF PASS for signoff/vga.toml).

27 Input followers: collector nodes in power-down, fifth tie
------------------------------------------------------------

With the awake .op seeded (section 26), the tie of section 24 was tried
again with the cascode bases taken off vcc. Each cascode base now reaches
vcc through an HV PMOS (MKP, 4 um) whose gate is pdb inverted in the cell,
and the input through a second PMOS on pdb (MJP), while a third (MHP)
ties the follower collector to the input. Asleep, base, emitter and
collector of the follower and the base and emitter of the cascode all sit
at the input, so nothing floats and no current flows.

With MJP drawn like the other ties (2 um by 0.45 um) the vce bench at
3.45 V, -20 C gave 1.834 V at tt and 1.834 V at ff (code 63, common mode
2.4 V). The base fell to the input within 5 ns of pd rising, while the
follower still drew its current, so the follower collector dropped a VBE
below the input (1.615 V) and the cascode saw 1.835 V for an instant.
MJP is now 0.5 um by 20 um, slow on purpose. The base then falls over
about 100 ns, after the follower current has stopped about 20 ns after
the edge, and the cascode's largest Vce on that edge was 1.085 V in the
same case (a scratch copy of the vce run). The signoff sim runs of the
corrected cell on the extracted array are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - vce, all twelve runs
     - 1.559 V at worst (ss, -20 C, 3.45 V), as before the tie
   * - sleep (ff)
     - 0.0048 uA, from its powered-down .op
   * - wake, startup, function (ss)
     - 0.445 us, 0.085 us, 13.22 dB
   * - hd3 (ss)
     - -49.39, -62.92, -60.29 dBc at codes 0, 32 and 63
   * - noise (tt, ss)
     - 4.39, 4.19 nV/rtHz

The nodes are therefore tied, and pd-inbuf-collectors leaves the pending
list.

28 Model HD3 against the transistors with the pnp clamp
-------------------------------------------------------

With the product of sections 26 and 27, the model bench and the hd3 bench
gave the following figures at 5 MHz in the clean-clone CI run of e83b2ef,
on the extracted array (model first, then transistors, in dBc). The
signoff sim runs of the same benches before that run gave the same
figures. The model meets the transistors within 3 dB at codes 0, 32 and
63 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
   * - tt_3v30_27c
     - -51.79 and -51.96
     - -65.59 and -68.30
     - -63.55 and -66.50
   * - ss_3v15_m20c
     - -49.15 and -49.39
     - -62.75 and -62.92
     - -61.94 and -60.29
   * - ff_3v45_85c
     - -50.83 and -50.68
     - -57.19 and -57.71
     - -58.46 and -60.28

The largest gap is 2.95 dB, at tt and code 63, and the gap at ss and code
63 has fallen from 3.2 dB to 1.65 dB. The term that the transistors keep
at 0.2 MHz (section 22) was not run again, and the model still has no
static source for it.

29 CI time
----------

The clean-clone CI run of e83b2ef took 3264 s on 8 cores, against the
30-minute aim, with 2673 s in the specification rows of signoff/vga.toml
and 548 s in its two planted faults. The following table gives the time
of each bench in that run, summed over its runs from the file times of
each run folder, next to the CPU time of each bench in the clean-clone CI
run of 2b1add2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 2b1add2 (s)
     - e83b2ef (s)
     - 0653ab9 (s)
   * - model
     - 23
     - 5290
     - 8260
     - 11095
   * - codes
     - 23
     - 4643
     - 3841
     - 5959
   * - vce
     - 12
     - 7110
     - 3224
     - 11116
   * - hd3
     - 69
     - 3342
     - 2729
     - 6821
   * - ac
     - 3
     - 983
     - 415
     - 518
   * - cmfb
     - 3
     - 2914
     - 92
     - 136
   * - noise
     - 3
     - 1436
     - 82
     - 135

Three changes have cut it so far. The vce bench runs shorter windows, the
ac, noise and cmfb benches moved from transients to a seeded .op
(section 26), and the codes bench was tried on a seeded .op as well, which
was slower at ff_3v45_85c and was not kept. The model bench grew when it
took in the taps' lag (section 22): in each of its 23 runs the ramped
front block takes about 190 s and the stepped front block about 95 s, and
at the corners the whole-IP transient about 150 s. The rows that these
benches serve are locked, with 20 mismatch samples each for the codes, hd3
and model rows and twelve supply and temperature points for vce, so their
20400 s of simulation set a floor of about 43 minutes on 8 cores for the
specification rows alone.

The clean-clone CI run of 0653ab9 took 5668 s, with 5008 s in the
specification rows and 609 s in the planted faults, and its column is
summed in the same way. Each vce run now holds twenty records in place of
eight (section 30), and the hd3 bench has 109 runs, with the locked
mismatch rows at the slow and fast corners. The model and codes benches
took longer with the same runs, which was not examined. The benches of
that run sum to about 38300 s, a floor of about 80 minutes on 8 cores. CI
time stays in signoff/pending.

30 Output followers past 1.6 V on a wake under a 1.2 Vpp input
---------------------------------------------------------------

With the 1.2 Vpp input kept on through both pd edges, the vce bench gave
1.637 V to 1.654 V at the four points of the typical corner, each on a
wake record (signoff sim on the schematic netlists with the extracted
array). In scratch copies of that run at tt, 3.3 V, 27 C and code 0 the
peak was on an output follower about 0.23 us after pd fell, where a
negative half-cycle of the clipped output met the settling of the output
common mode, which fell to 1.59 V against 1.94 V settled. In power-down
the CMFB trim gate sits at vcc. At wake the CMFB amplifier, biased from
vbn, came on about 60 ns before the tails and held the gate at vcc while
the load nodes were still high. The tails then came on within about
100 ns, and the amplifier had to slew the gate some 0.8 V, through the
trim's threshold, before the trim carried any current.

The changes tried are listed in the following table, from scratch runs of
the schematic netlists at code 0 with the inputs at 2.5 V, the pd edge
stepped over two to four phases of the tone, and the largest follower
collector-emitter voltage of the wake taken. The wake time is that of the
wake bench at ss_3v15_m20c and code 0.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change
     - tt, 3.3 V, 27 C (V)
     - ss, 3.15 V, -20 C (V)
     - Wake at ss (us)
   * - None
     - 1.656
     -
     - 0.445
   * - Trim gate tied to both inputs in power-down by 0.5/20 um PMOS
     - 1.656
     -
     -
   * - CMFB tail doubled
     - 1.627
     -
     -
   * - 10.8 pF on vbt
     - 1.529
     -
     - 0.835
   * - 5.4 pF on vbt, with the fixed load part and the PTAT share of the
       vcm drop taken from vbt
     - 1.517
     - 1.587
     - 0.635
   * - As above, with a Schottky diode from the trim gate to pref
     - 1.461
     - 1.550
     - 0.640

The input tie was too slow to move the gate in the short sleep of the
run, and the amplifier drove it back to vcc before the tails came on in
any case. The doubled tail also raised the settled figure by 20 to 30 mV
at tt and at ss, 3.45 V, -20 C, because the faster loop answers the
common-mode step at each clipped edge harder. A large capacitor on vbt alone costs too much
wake time. With the 5.4 pF soft start the fixed part, mirrored through
the turnaround of vga_load, still turned on about 50 ns after the tails at
ss, and the trim again started from off.

The last row is in the product. CT (5.4 pF MIM) on vbt makes the tails
ramp over about 0.3 us. MNP, which feeds vbp and so the fixed PMOS load
part, and MNM, which sets the PTAT share of the vcm drop, are biased from
vbt, so they turn on with the tails. DCL (schottky_nbl1, Nx = 4) holds the
trim gate at most a Schottky drop, about 0.25 V, above pref, the gate of
the fixed part, so the trim follows the fixed part on at wake and the
loop only trims. At rest the gate sits between 0.12 V below and 0.05 V
above pref in scratch runs without the diode at seven corners and
crossings, with and without the 1.2 Vpp input, so the diode carries
nothing there. The signoff
sim runs of the new cells on the extracted array are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - vce, all twelve runs
     - 1.567 V at worst (ff, 3.15 V, -20 C), from 1.654 V
   * - wake (codes 0 and 63)
     - 0.525, 0.64 and 0.45 us at tt, ss and ff, from 0.445 us at ss;
       0.455 to 0.55 us at the five crossings (code 0)
   * - hd3 (codes 0, 32, 63)
     - -51.89, -69.58, -67.95 dBc (tt); -49.22, -65.05, -63.23 dBc (ss);
       -50.65, -57.55, -59.99 dBc (ff)
   * - hd3, 20 samples
     - -47.66 dBc (ss, code 0), -45.42 dBc (ff, code 63)
   * - model (corners)
     - model_hd3 -49.15 dBc (ss), model_gain 0.047 dB (ss)
   * - ac, noise, cmfb (tt, ss, ff)
     - gain_top 24.12 dB, gain_range 13.29 dB and bandwidth 94.1 MHz at
       worst (ss); 4.39, 4.19 and 4.58 nV/rtHz; 70.1, 73.7 and 68.1 deg
   * - power (tt), sleep (ff), startup (ss)
     - 18.72 mW, 0.0048 uA, 0.084 us

hd3_stretch moves from -49.39 to -49.22 dBc and model_hd3_stretch stays
at -49.15 dBc, both still missed.

31 Noise over 5 nV/rtHz with the slow process at 85 C
-----------------------------------------------------

The noise row ran only at the three locked corners, which pair the slow
process with -20 C. With the slow process and wcs passives at 85 C, the
noise bench gave 5.089 and 5.090 nV/rtHz at 3.15 V and 3.45 V (signoff sim
of the row noise_slow_hot on the schematic netlists with the extracted
array). A per-device breakdown of .noise in a scratch copy of that run
(ss, 3.15 V, 85 C, code 0) gave the shares of the output noise power in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - Share of power
     - Input-referred (nV/rtHz)
   * - tap ladders
     - 57 %
     - 3.84
   * - fixed sinks MFIXp and MFIXn
     - 25 %
     - 2.54
   * - input followers
     - 10 %
     - 1.59
   * - pair array
     - 6 %
     - 1.23
   * - loads and cascodes
     - 3 %
     - 0.82

The fixed sinks were undegenerated HV NMOS on vbn, so their drain noise
(4kT gamma gm, with the induced gate noise on top) flowed down the whole
ladder. Their 1.75 nV/rtHz each was over the plan's allowance of 1.56 for
both together at 27 C. Both leading terms grow with absolute temperature
and with the wcs rppd resistance.

The sinks now carry IL0 through a 3.3 kΩ rppd degeneration each (0.35 V at
27 C), so their noise current is close to 4kT/R. The noise current of a
sink falls as the voltage spent on it rises. A shared gate on vbn would no
longer set the right current, so the gate vbf comes from a reference of
its own in vga_bias: MPD on pgate gives IL0/4 into MND, a quarter of a
sink, over four series units of the sink's resistor. IL0 is then a width
and resistor ratio of a PTAT current, as before. MPD was first sized by
the unit ratio of the pgate mirrors (33.67 um), and the spacing at code 0
came out 1.7 % low at all three corners, because its drain sits 0.4 V to
0.55 V higher than that of the vbn mirror. At 34.3 um the spacing at code
0 is within 0.2 % of its former value. Common noise on vbf moves both
ladders alike and cancels in the differential output.

In a scratch copy at the same point, the sinks with their resistors now
give 1.05 nV/rtHz together, and the total is 4.69 nV/rtHz. The signoff sim
runs of the new cells are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - noise_slow_hot
     - 4.690 and 4.691 nV/rtHz at 3.15 V and 3.45 V, from 5.089 and 5.090
   * - noise (tt, ss, ff)
     - 4.05, 3.88 and 4.22 nV/rtHz, from 4.39, 4.19 and 4.58 (scratch
       netlists with MPD at 34.26 um)
   * - hd3 at ss, code 0
     - -49.15 dBc, from -49.22; worst of 20 samples -47.97 dBc, from -47.66
   * - wake at ss, startup at ss, sleep at ff
     - 0.64 us at codes 0 and 63, 0.087 us, 0.0051 uA

The first clean-clone CI run of the new circuit stopped three wake records
of the vce bench with "Timestep too small" at the cross-quad diode QD,
about 60 ns after pd fell (tt, 85 C, 3.45 V and ss, 85 C, 3.15 V). While
pgate dips through the start-up of the core, the current of MPD surges
into the high impedance of the degenerated diode, about 15 kΩ, and vbf
rose past 2.0 V against about 1.4 V settled, where the diode-loaded vbn
stayed within 30 mV of its final value. CF (cap_cmim, 2 pF) on vbf holds
it through the surge. Scratch runs of the three records, each with its
calibration run, on the decks of that CI run failed without CF and
finished with it, as they did with an ideal 2 pF, with a 1:1 reference
(one resistor unit, MND as large as a sink) and with MPD fed from vbt
through a PMOS diode. CF was kept because it leaves the settled circuit
as it was.
