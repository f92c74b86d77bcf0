Nagvara codes bench
* ============================================================================
* codes.sp  Gain step over all 64 codes
* ============================================================================
* A transient stands in for .ac until the awake .op is plain.

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp

vsp sp  lift dc 2.5 sin(2.5 0.01  20meg)
vsn sn  lift dc 2.5 sin(2.5 -0.01 20meg)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 100n {vdd} 101n 0)

* binary count, 75 ns a code
vc0 s0 0 pulse(0 {vdd} 1075n 1n 1n 74n 150n)
vc1 s1 0 pulse(0 {vdd} 1150n 1n 1n 149n 300n)
vc2 s2 0 pulse(0 {vdd} 1300n 1n 1n 299n 600n)
vc3 s3 0 pulse(0 {vdd} 1600n 1n 1n 599n 1200n)
vc4 s4 0 pulse(0 {vdd} 2200n 1n 1n 1199n 2400n)
vc5 s5 0 pulse(0 {vdd} 3400n 1n 1n 2399n 4800n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn)

tran 1n 5.8u 0 1n
linearize v(outp) v(outn)
wrdata codes.txt v(outp) - v(outn)
.endc
.end
