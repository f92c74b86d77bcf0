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
xbias   pd vbt vbn vbp vcb vcm pdb vcc gnd                      vga_bias

* input side
xinbuf  inp inn p0 n0 vcc gnd pdb                               vga_inbuf
xladder p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ gnd vga_ladder
xdac    code0 code1 code2 code3 code4 code5 p0 n0 p15 n15 vbn vcc gnd
+ vga_dac

* transconductor, load and outputs
xpairs  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ ca cb vbt gnd vga_pairs
xload   cb ca lp ln vcb vbn vbp cmin vcc gnd inp inn pdb        vga_load
xoutbuf lp ln outp outn vbn pdb vcc gnd                         vga_outbuf
xcmfb   outp outn vcm vbn pd cmout vcc gnd                      vga_cmfb

* wire loads
* Estimates until the array is drawn: 15 fF a tap between ladder and array,
* 60 fF on the collector buses, 40 fF on the load nodes, 30 fF on bias lines.
cwp0  p0  gnd 15f
cwn0  n0  gnd 15f
cwp1  p1  gnd 15f
cwn1  n1  gnd 15f
cwp2  p2  gnd 15f
cwn2  n2  gnd 15f
cwp3  p3  gnd 15f
cwn3  n3  gnd 15f
cwp4  p4  gnd 15f
cwn4  n4  gnd 15f
cwp5  p5  gnd 15f
cwn5  n5  gnd 15f
cwp6  p6  gnd 15f
cwn6  n6  gnd 15f
cwp7  p7  gnd 15f
cwn7  n7  gnd 15f
cwp8  p8  gnd 15f
cwn8  n8  gnd 15f
cwp9  p9  gnd 15f
cwn9  n9  gnd 15f
cwp10 p10 gnd 15f
cwn10 n10 gnd 15f
cwp11 p11 gnd 15f
cwn11 n11 gnd 15f
cwp12 p12 gnd 15f
cwn12 n12 gnd 15f
cwp13 p13 gnd 15f
cwn13 n13 gnd 15f
cwp14 p14 gnd 15f
cwn14 n14 gnd 15f
cwp15 p15 gnd 15f
cwn15 n15 gnd 15f
cwca  ca  gnd 60f
cwcb  cb  gnd 60f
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
