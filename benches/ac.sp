Nagvara ac bench
* ============================================================================
* ac.sp  Gain and bandwidth at one code, from .ac
* ============================================================================
* Run by nagvara.gain at codes 0 and 63, each on its own settled wake; the
* gain is taken from the IP's input pins to its outputs.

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
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 50n {vdd} 51n 0)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
ac dec 100 1e5 1e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_1mhz_db find gain at=1e6
let corner = gain_1mhz_db - 3
meas ac corner_hz when gain=corner fall=1
let bw_mhz = corner_hz / 1e6
echo "gain_db = $&gain_1mhz_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
