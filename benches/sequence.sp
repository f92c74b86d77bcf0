Nagvara sequence bench
* ============================================================================
* sequence.sp  Whole IP: wake, code 0, then code 63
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

* code 0 then 63, 1 ns edges
vc0 s0 0 pwl(0 0 2u 0 2.001u {vdd})
vc1 s1 0 pwl(0 0 2u 0 2.001u {vdd})
vc2 s2 0 pwl(0 0 2u 0 2.001u {vdd})
vc3 s3 0 pwl(0 0 2u 0 2.001u {vdd})
vc4 s4 0 pwl(0 0 2u 0 2.001u {vdd})
vc5 s5 0 pwl(0 0 2u 0 2.001u {vdd})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn)

tran 0.25n 3.6u 0 1n
linearize v(outp) v(outn)
wrdata sequence.txt v(outp) - v(outn)
.endc
.end
