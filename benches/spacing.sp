Nagvara spacing bench
* ============================================================================
* spacing.sp  Offset spacing of adjacent pairs at every code
* ============================================================================

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/codebits.sp

vsp sp  0 dc 2.5
vsn sn  0 dc 2.5
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 0

* absolute temperature, for kT/q
btk tk 0 v = temper + 273.15
rtk tk 0 1meg

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

dc vcode 0 63 1
wrdata spacing.txt v(tk) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9) v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15) v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8) v(xdut.xcore.n9) v(xdut.xcore.n10) v(xdut.xcore.n11) v(xdut.xcore.n12) v(xdut.xcore.n13) v(xdut.xcore.n14) v(xdut.xcore.n15)
.endc
.end
