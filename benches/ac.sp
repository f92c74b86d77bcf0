Nagvara ac bench
* ============================================================================
* ac.sp  Gain and bandwidth at codes 0 and 63
* ============================================================================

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

* top gain
save outp outn
ac dec 40 100k 1G
let gain_db = vdb(outp, outn)
meas ac gain_top_db find gain_db at=1e6
let corner_db = gain_top_db - 3
meas ac bw_top_hz when gain_db=corner_db fall=1
let bw_top_mhz = bw_top_hz / 1e6
echo "bw_top_mhz = $&bw_top_mhz"
set top_plot = $curplot

* bottom gain
alterparam code=63
reset
ac lin 1 1e6 1e6
let gain_bottom_db = vdb(outp, outn)
let gain_range_db = {$top_plot}.gain_top_db - gain_bottom_db
echo "gain_range_db = $&gain_range_db"
.endc
.end
