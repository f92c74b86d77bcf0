Nagvara hd3 bench
* ============================================================================
* hd3.sp  Third harmonic at 1 Vpp differential output, 5 MHz
* ============================================================================
* The tone is altered at a zero crossing, so the IP wakes only once.

.include $ROOT/spice/vga.spice
.param code=0 amplitude=0.03

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/code.sp

vsp sp  lift dc 2.5 sin(2.5 {amplitude/2}  5meg)
vsn sn  lift dc 2.5 sin(2.5 {-amplitude/2} 5meg)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 50n {vdd} 51n 0)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)

* gain at 30 mV
stop when time > 0.8u
tran 1n 1.8u 0 1n
let outdiff = v(outp) - v(outn)
let indiff = v(sp) - v(sn)
meas tran outswing pp outdiff from=0.6u to=0.8u
meas tran inswing pp indiff from=0.6u to=0.8u

* 1 Vpp drive
let peak = 0.25 * inswing / outswing
let trough = -peak
alter @vsp[sin] = [ 2.5 $&peak 5meg ]
alter @vsn[sin] = [ 2.5 $&trough 5meg ]
delete all
resume

linearize v(outp) v(outn)
wrdata hd3.txt v(outp) - v(outn)
.endc
.end
