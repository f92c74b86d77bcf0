Nagvara noise bench
* ============================================================================
* noise.sp  Input-referred noise at 5 MHz
* ============================================================================
* One source drives the differential input through ideal halves, and the
* 50 ohm source resistors are noiseless, so the figure is the IP's own.

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/code.sp

vdm dm  0 dc 0 ac 1
vcm cm  0 dc 2.5
esp sp  cm dm 0 0.5
esn sn  cm dm 0 -0.5
rsp sp  inp 50 noisy=0
rsn sn  inn 50 noisy=0
vpd spd 0 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

noise v(outp, outn) vdm lin 1 5e6 5e6
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
