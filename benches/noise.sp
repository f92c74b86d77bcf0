Nagvara noise bench
* ============================================================================
* noise.sp  Input-referred noise at 5 MHz
* ============================================================================
* The 50 ohm source resistors are noiseless, so the figure is the IP's own.

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/code.sp

vdm dm  0    dc 0 ac 1
vcm cm  lift dc 2.5
esp sp  cm dm 0 0.5
esn sn  cm dm 0 -0.5
rsp sp  inp 50 noisy=0
rsn sn  inn 50 noisy=0
vpd spd 0 pwl(0 0 {tsupply} {vdd} 50n {vdd} 51n 0)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

noise v(outp, outn) vdm lin 1 5e6 5e6
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
