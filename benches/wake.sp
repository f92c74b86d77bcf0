Nagvara wake bench
* ============================================================================
* wake.sp  Wake from power-down to gain within 0.5 dB
* ============================================================================

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/code.sp

* 20 mV peak differential, small enough to stay linear at code 0
vsp sp  lift dc 2.5 sin(2.5 0.01  5meg)
vsn sn  lift dc 2.5 sin(2.5 -0.01 5meg)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 500n {vdd} 501n 0)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn) v(pd)

tran 0.25n 3u 0 1n
linearize v(outp) v(outn) v(pd)
wrdata wake.txt v(outp) - v(outn) v(pd)
.endc
.end
