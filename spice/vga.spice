* ============================================================================
* vga.spice  Nagvara top cell and its open-loop twin
* ============================================================================

* ----------------------------------------------------------------------------
* Amplifier core, CMFB loop open at vcmfb
* ----------------------------------------------------------------------------
* cmout is the CMFB amplifier output and cmin the gate line of the PMOS trim
* sources, so a bench can break the loop between them.

.subckt vga_core inp inn outp outn code0 code1 code2 code3 code4 code5 pd
+ cmout cmin vcc gnd

* bias and references
xbias   pd vbt vbn vbf vbp vcb vcm pdb vcc gnd                  vga_bias

* input side
xinbuf  inp inn p0 n0 vcc gnd pdb                               vga_inbuf
xladder p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ gnd vga_ladder
xdac    code0 code1 code2 code3 code4 code5 p0 n0 p15 n15 vbn vbf vcc gnd
+ vga_dac

* transconductor, load and outputs
xpairs  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ ca cb vbt pdb vcc gnd dmy vga_pairs
xload   cb ca lp ln vcb vbn vbp cmin vcc gnd inp inn pdb pd     vga_load
xoutbuf lp ln outp outn vbn pdb vcc gnd                         vga_outbuf
xcmfb   outp outn vcm vbn pd cmout vcc gnd                      vga_cmfb

* row dummies
* About 266 kOhm from pdb holds the 32 dummy diodes at 10 uA in all (0.31 uA
* each, 0.635 V) at tt, and at nothing in power-down.
xrdmy   pdb dmy gnd rhigh w=0.5e-6 l=82e-6 b=0

* wire loads
* Estimates for the blocks not yet drawn: 40 fF on the load nodes, 30 fF on
* bias lines. The drawn pair array brings its own.
cwlp  lp  gnd 40f
cwln  ln  gnd 40f
cwvbt vbt gnd 30f
cwvbn vbn gnd 30f
cwvcb vcb gnd 30f
.ends vga_core

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------

.subckt vga inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcc gnd
xcore inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcmfb vcmfb
+ vcc gnd vga_core
.ends vga
