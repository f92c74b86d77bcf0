Nagvara spacing bench
* ============================================================================
* spacing.sp  Offset spacing of adjacent pairs at every code
* ============================================================================

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp

vsp sp  lift dc 2.5
vsn sn  lift dc 2.5
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 100n {vdd} 101n 0)

* binary count, 100 ns a code
vc0 s0 0 pulse(0 {vdd} 1.1u 1n 1n 99n 0.2u)
vc1 s1 0 pulse(0 {vdd} 1.2u 1n 1n 199n 0.4u)
vc2 s2 0 pulse(0 {vdd} 1.4u 1n 1n 399n 0.8u)
vc3 s3 0 pulse(0 {vdd} 1.8u 1n 1n 799n 1.6u)
vc4 s4 0 pulse(0 {vdd} 2.6u 1n 1n 1599n 3.2u)
vc5 s5 0 pulse(0 {vdd} 4.2u 1n 1n 3199n 6.4u)

* absolute temperature, for kT/q
btk tk 0 v = temper + 273.15
rtk tk 0 1meg

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(tk) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9) v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15) v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8) v(xdut.xcore.n9) v(xdut.xcore.n10) v(xdut.xcore.n11) v(xdut.xcore.n12) v(xdut.xcore.n13) v(xdut.xcore.n14) v(xdut.xcore.n15)

tran 100n 7.495u 1.195u 5n
linearize v(tk) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9) v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15) v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8) v(xdut.xcore.n9) v(xdut.xcore.n10) v(xdut.xcore.n11) v(xdut.xcore.n12) v(xdut.xcore.n13) v(xdut.xcore.n14) v(xdut.xcore.n15)
let code = floor((time - 1.195e-6) / 1e-7 + 0.5)
setscale code
wrdata spacing.txt v(tk) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9) v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15) v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8) v(xdut.xcore.n9) v(xdut.xcore.n10) v(xdut.xcore.n11) v(xdut.xcore.n12) v(xdut.xcore.n13) v(xdut.xcore.n14) v(xdut.xcore.n15)
.endc
.end
