.. ============================================================================
.. design_review.rst  Findings against the plan and their cover
.. ============================================================================

Design review
=============

1 Findings
----------

The plan was checked by working concrete cases through it at the worst
corners, with the kit's parameters and no simulation. The findings, the fix
taken and the row, bench or run that now covers each are listed in the
following table. Cases 24 and 25 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 63, 1 Vpp, 20 mismatch samples with 8 npn instances a device.
       At 10 % area sigma an instance the pair offset is 1.3 mV (1 sigma)
       and a set of 20 samples misses -45 dBc about two times in five.
     - Blocks a binding row
     - 16 separate instances a device in vga_pairs. 24 if the fixed set
       still misses.
     - hd3_bottom_mismatch, hd3_mid_mismatch, model_hd3_mismatch
   * - 2
     - The larger array and a model bench that repeated the 64-code sweep
       in every sample push CI toward 40 to 50 minutes.
     - CI time
     - HV MOS DAC in place of unit npn, the transistor sweep at the corners
       only, a 20-minute aim for sign-off on 8 cores.
     - The CI duration recorded in the README
   * - 3
     - Code 0 at slow, -20 C. A 6 % cut of IL0 for base currents is too
       much, because the kit's beta is about 870 (580 cold). The spacing
       would fall to 0.475 kT/q and HD3 would rise by about 1 dB.
     - Costs margin
     - No hand allowance. IL0 is set from the tap voltages that the
       spacing bench reads.
     - spacing, hd3_top at slow
   * - 4
     - Code 0 at slow, -20 C. HD3 worsens 0.37 dB for every 1 % of core
       current error. A cross-quad of single instances has about 3.6 %
       (1 sigma), which gives -45.8 dBc in the worst of 20 samples.
     - Costs margin
     - Several unit instances on each side of the cross-quad, for 1.5 %
       (1 sigma).
     - hd3_top_mismatch
   * - 5
     - Overload at slow, -20 C, 3.45 V, input common mode 2.4 V. An input
       follower with a collector resistor passes 1.6 V at 0.2 V of input,
       and with a +-0.8 V clamp the cut-off cascode and the output follower
       reach 1.62 V.
     - Breaks the 1.6 V rule
     - The input follower's collector is fed through a common-base npn at
       vcc, the output follower has a 1 kOhm collector resistor and the
       clamp is +-0.7 V. The vce bench drives 1.2 Vpp input at both ends
       of the input common mode.
     - vce
   * - 6
     - A diode clamp set for +-0.8 V at -20 C conducts at +-0.71 V at
       85 C, passes 2 uA at the 0.5 V peak and moves code-0 HD3 at 85 C
       from -56.7 to about -51 dBc.
     - Costs margin
     - The clamp is set by its knee at 85 C and may move HD3 at 1 Vpp by
       less than 0.5 dB.
     - hd3_top at fast
   * - 7
     - Power-down at 3.45 V with the input at 2.5 V. Cascode and tail sit
       in series across the supply with no current, and one of them takes
       1.7 V to 2.2 V. A grounded cascode base is reverse-biased past the
       model's 1.6 V.
     - Breaks the 1.6 V rule
     - The cascode bases are held near vcc while pd is high, and the tails
       are HV nmos. The vce bench includes the powered-down state.
     - vce
   * - 8
     - Wake at fast, 85 C, 3.15 V. With the CMFB still off the load nodes
       sit at vcc - IT RL/2, and the cascodes reach 0.16 V at rest and
       saturate on the tone.
     - Costs wake margin
     - The PMOS load current has a fixed PTAT part switched with the tails,
       and the CMFB only trims it.
     - wake, the crossing runs
   * - 9
     - The start-up row was measured on the bias core alone, without the
       mirrors, references and filter capacitors that load it.
     - Row at the wrong condition
     - The startup bench runs the bias block inside the whole IP, from a
       slow supply ramp and from pd.
     - startup
   * - 10
     - The output common mode (1.7 V to 2.1 V) lies below the input range
       (2.4 V to 2.6 V), so a second stage cannot be DC-coupled.
     - Other
     - None in this IP. A later cascade couples stages through capacitors
       with its own input bias. The datasheet states both common modes.
     - The datasheet's port table
   * - 11
     - The noise budget left out the follower's 50 Ohm in the IL0 term, the
       DAC bits steered to the ladder top and the tail sources.
     - Costs margin
     - Budget redone to 4.2 nV/rtHz at 27 C and about 4.6 at 85 C, with
       6 follower instances a side.
     - noise
   * - 24
     - 3.45 V, -20 C, input at 2.4 V, code 63. When pd falls the tails can
       turn on while the cascode base is still near vcc, so X is about
       2.58 V against pair emitters at 0.54 V and the pairs carry current
       at about 2.0 V. Entering power-down does the same if the cascode
       base rises first. The vce bench looked only at steady states.
     - Breaks the 1.6 V rule at every burst
     - The bias releases the tail and fixed-load lines only once the
       cascode base is below about 2.85 V, and pulls them off before it
       rises. The vce bench runs through both pd edges at codes 0 and 63.
       That is not enough: with no current the cascode emitters sit only
       a small VBE below the cascode base, and the centre pairs still
       reach about 1.9 V as their tails turn on. A 10 uA sink on each X
       node from vbn now holds X a full VBE below the cascode base before
       the tails turn on, and the pairs stay at or below 1.25 V in every
       state at tt, 3.45 V and -20 C (design failures, section 10).
     - vce bench, both pd edges. The row is still missed by the cascodes
       at wake and the output followers on overload, which is listed in
       signoff/pending.
   * - 25
     - Top gain, gain range and bandwidth must hold extracted, but the only
       configuration is of kind models on schematics. A drawn array with
       an LVS error or heavy tap wiring would never be measured.
     - Binding rows unmeasured
     - A kind analog configuration for vga_pairs with DRC, LVS and a layout
       fault, and the ac figures taken from the whole IP with the
       extracted array.
     - signoff/pairs.toml (DRC, LVS, array_bandwidth, the tap-swap
       fault) and the vga_pairs layout key in signoff/vga.toml

2 Review of the first cut
-------------------------

The first cut was read as netlists and benches, and the cases below were
worked with single ngspice runs. Each row names the run or test that now
covers it, and says plainly where the fault is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Power-down at tt, -20 C, 3.15 V. The whole-IP operating point fails
       because the ladder taps, pair emitters, collector buses, cascode
       emitters, outputs and several bias nodes are held only by leakage.
     - Blocks binding rows
     - PMOS ties on pdb: ladder tops to the inputs (vga_inbuf), ca to
       inp, cb to inn, vcb to inp and pref to vcc (vga_load), outputs to
       vcc through weak 1/5 um devices (vga_outbuf); pulls on kickpath,
       shift and vcm (vga_bias); each pair emitter to its own P tap
       (vga_pairs); the CMFB tail and mirror to vcc (vga_cmfb); nref to
       ground on pd (vga_load). The input followers' collector nodes are
       tied to their inputs, with the cascode bases moved from vcc to the
       inputs by a slow PMOS (design failures, section 27).
     - Powered-down .op at the three locked corners (sleep). The
       transient benches start from zero sources with a 20 ns supply
       ramp, since with the kit's mismatch models the powered-down .op
       still fails in most samples (design failures, sections 11 and 17).
   * - 13
     - Awake, CMFB loop closed: no operating point.
     - Blocks .ac and .noise, and CI time
     - Not fixed after three attempts. A lower-gain error amplifier was
       tried and did not give the whole IP a plain operating point in the
       runs made; scratch runs then traced the failure to npn
       self-heating in the bias core together with the loop (design
       failures, sections 14 and 18). The ac, noise and cmfb benches now
       take an .op seeded from a settled wake, with the loop closed in DC
       (design failures, section 26). The codes bench keeps its transient.
     - ac, noise and cmfb_stability; signoff/pending (codes-on-op)
   * - 14
     - vce at ss, -20 C, 3.15 V, 1.2 Vpp input: the output followers reach
       1.78 V to 1.80 V.
     - Breaks a binding row
     - Collector resistor 1.8 kOhm bypassed to vcc by 10 pF.
     - vce
   * - 15
     - vce at 3.45 V at wake: the cascodes reach 1.65 V, because vcb is
       2.60 V at every supply.
     - Breaks a binding row
     - vcb is made as vcc less a PTAT drop (23 kOhm at 25 uA), so X follows
       the supply at 1 V/V and sits at about 1.94 V at ff, 3.45 V.
     - vce
   * - 16
     - startup passes a core that never starts, wake is measured against
       its own final, and 5 of 8 mutants of the measurement code survive.
     - Passes a broken design
     - startup needs an absolute core level (0.1 V across the PTAT
       resistor) and equal finals in both runs; wake needs the output
       before pd falls 20 dB below final and a steady final window; hd3
       refuses out_vpp outside 1 Vpp within 3 %.
     - tests/test_startup.py, test_wake.py, test_spacing.py and
       test_post.py. Every listed mutant was applied by hand to a copy
       and was killed by at least one test.
   * - 17
     - CI takes 42 to 51 minutes on 8 cores.
     - CI time
     - Depends on case 13. sleep now runs 0.6 us from its operating point.
     - The CI duration in the README
   * - 18
     - The leaf schematics are written by a Python schematic writer.
     - Style
     - The writer and its test are gone and the .sch files are the source.
       The redraw with wires is still to come.
     - Listed in signoff/pending as schematics-drawn
   * - 19
     - Metal in series with the ladder current at a tap joint adds to a
       60 Ohm segment.
     - Costs margin
     - Kelvin taps in the drawn array: each tap is one Metal2 line that
       carries only base current.
     - lvs and array_bandwidth in signoff/pairs.toml
   * - 20
     - Powered down with vcb held near vcc and the cascode emitters tied to
       the inputs, the cascodes conduct from vcc.
     - Breaks a binding row
     - vcb is tied to inp, the input of its bus xn, in power-down.
     - sleep
   * - 21
     - An HV nmos tie has too little gate drive at 3.15 V and a 2.6 V
       input; a pull-down on the outputs forward-biases the followers.
     - Breaks the DC state
     - Every tie is a PMOS on pdb, and the outputs go to vcc.
     - Powered-down .op at every corner
   * - 22
     - The output common mode spans 0.45 V over the corners, and 20 dB of
       CMFB gain leaves 21 mV of error.
     - Other
     - Port range 1.7 V to 2.2 V. The CMFB gain is unchanged while case
       13 is open.
     - cmfb
   * - 23
     - Wake at ss, -20 C, 3.45 V with vcb at +0.5 V/V: the cascode reaches
       1.67 V while the load nodes still sit at vcc.
     - Breaks a binding row
     - X follows the supply at 1 V/V from vcc less a PTAT drop, so the
       cascode sees at most about VBE plus 0.57 V at wake.
     - vce at 3.45 V, -20 C

   * - 26
     - Awake at tt and ff. The load's two npn clamp diodes sit at exactly
       0 V at balance, and ngspice-45 cannot converge an npn13G2 there in
       plain Newton, even from a seed at the solution.
     - Blocks binding rows
     - The clamp is the emitter-base junction of eight substrate pnp a
       side (pnpMPA), whose card converges at 0 V, with a 20 pF bypass on
       each output follower's collector for the substrate current.
     - vce (twelve runs) and the hd3 rows; design failures, sections 23,
       25 and 26
   * - 27
     - Self-heating on every npn13G2, the kit's default, puts a thermal
       node on the bias core at 1.2 uA an instance and on the input
       followers, whose rise moves no figure, and each such node must be
       solved too.
     - Other
     - selft from dissipation: off in the bias core and the input
       followers, on in the cascodes and output followers, and the kit's
       default in the drawn array, whose extraction carries Nx alone.
     - hd3 at ss_3v15_m20c, codes 0 and 63, before and after (design
       failures, section 23)
   * - 28
     - Awake on the extracted array at tt and ff. The array's 32 dummy
       npn13G2, shorted to the substrate, sit off with self-heating on, so
       no seeded .op converges, while the schematic's does. The first NaN
       from the default start comes from a gmin homotopy that stalls near
       1e-8 S in the bias core loop, not from the ladder's vmax warnings.
     - Blocks binding rows
     - The dummies are diodes on the pin dmy, fed from pdb through an
       rhigh resistor (0.31 uA each at tt, none in power-down), and the ac,
       noise and cmfb benches take their .op seeded from a settled wake.
     - signoff/pairs.toml (LVS with the dummies), ac, noise and
       cmfb_stability; design failures, section 26
   * - 29
     - Awake at ff_3v45_85c. A self-heated npn13G2 at 70 C or above does
       not converge in plain Newton, even forward-biased, unless its
       thermal node is seeded, and the extracted array renumbers those
       nodes. A substrate pnp clamp converges at 0 V, but half its current
       goes to the substrate and pulls the load common mode down on a
       clamped edge.
     - Blocks binding rows
     - A seed written by the run itself holds every thermal node, and the
       model bench's run of load and followers starts their thermal nodes
       at 0. A 20 pF collector bypass on the followers keeps vce and HD3 at
       ff, which larger sinks did not. The code steps stay on a transient,
       since at 85 C about half of the codes need gmin stepping.
     - model_hd3_mismatch (20 samples), hd3 at ff; design failures,
       sections 25 and 26; signoff/pending (codes-on-op)
   * - 30
     - Awake at ff_3v45_85c, codes far from 0. The .op of code 63 fails
       plain Newton even with its own converged solution as .nodeset, and
       dynamic gmin stepping stalls near 2e-8 S from that seed.
     - Other
     - The ac bench takes each of codes 0 and 63 from its own wake, and
       ngspice's true gmin stepping finishes the ff run. The codes bench
       keeps its transient, since about half of its codes would need gmin
       stepping at ff.
     - ac at ff; design failures, section 26; signoff/pending
       (codes-on-op)
   * - 31
     - Power-down edge. A cascode base pulled from vcc to the input within
       a few nanoseconds, while the follower still draws its current, takes
       the follower collector a VBE below the input, and the cascode sees
       1.83 V at 3.45 V.
     - Breaks a binding row
     - The base tie is a 0.5 um by 20 um PMOS, so the base falls over about
       100 ns, after the follower current has stopped.
     - vce (twelve runs) and sleep; design failures, section 27
   * - 32
     - Wake under a 1.2 Vpp input. The CMFB trim starts from off and a
       follower reaches 1.656 V.
     - Breaks a binding row
     - Tails soft-started, fixed load part and vcm on vbt, Schottky trim
       clamp.
     - vce; design failures, section 30
   * - 33
     - Slow process at 85 C, which no locked corner reaches. Noise
       5.09 nV/rtHz, a quarter from the undegenerated fixed sinks.
     - Breaks a binding row
     - Fixed sinks degenerated by 3.3 kΩ, with their own reference.
     - noise_slow_hot; design failures, section 31
