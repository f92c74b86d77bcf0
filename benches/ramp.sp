Nagvara ramp bench
* ============================================================================
* ramp.sp  Whole IP: wake, then codes 0 to 63 under a tone
* ============================================================================

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp
* 20 mV peak differential, small enough to stay linear at code 0
vsp sp  lift dc 2.5 sin(2.5 0.01  5meg)
vsn sn  lift dc 2.5 sin(2.5 -0.01 5meg)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 100n {vdd} 101n 0)

* binary count, 400 ns a code
vc0 s0 0 pulse(0 {vdd} 1.9u 1n 1n 399n 0.8u)
vc1 s1 0 pulse(0 {vdd} 2.3u 1n 1n 799n 1.6u)
vc2 s2 0 pulse(0 {vdd} 3.1u 1n 1n 1599n 3.2u)
vc3 s3 0 pulse(0 {vdd} 4.7u 1n 1n 3199n 6.4u)
vc4 s4 0 pulse(0 {vdd} 7.9u 1n 1n 6399n 12.8u)
vc5 s5 0 pulse(0 {vdd} 14.3u 1n 1n 12799n 25.6u)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn)

tran 1n 27.1u 0 1n
linearize v(outp) v(outn)
wrdata ramp.txt v(outp) - v(outn)
.endc
.end
