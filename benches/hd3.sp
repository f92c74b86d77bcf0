Nagvara hd3 bench
* ============================================================================
* hd3.sp  Third harmonic at 1 Vpp differential output, 5 MHz
* ============================================================================
* The .ac gain at 5 MHz sets the drive for 1 Vpp differential output.

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/code.sp

vsp sp  0 dc 2.5 ac 0.5     sin(2.5 0 5meg)
vsn sn  0 dc 2.5 ac 0.5 180 sin(2.5 0 5meg)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)

* drive for 1 Vpp
ac lin 1 5e6 5e6
let gain = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
let peak = 0.25 / gain[0]
let trough = -peak
alter @vsp[sin] = [ 2.5 $&peak 5meg ]
alter @vsn[sin] = [ 2.5 $&trough 5meg ]

tran 1n 1.2u 0.4u 1n
linearize v(outp) v(outn)
wrdata hd3.txt v(outp) - v(outn)
.endc
.end
