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
.include $ROOT/benches/include/code.sp

vsp sp  0 dc 2.5 ac 0.5
vsn sn  0 dc 2.5 ac 0.5 180
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* top code
ac dec 40 100k 2G
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_top_db find gain at=1e6
let corner = gain_top_db - 3
meas ac bw_top find frequency when gain=corner fall=1
let bw_top_mhz = bw_top / 1e6
echo "bw_top_mhz = $&bw_top_mhz"

* bottom code
alterparam code = 63
reset
ac lin 1 1e6 1e6
let bottom = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_range_db = gain_top_db - bottom[0]
echo "gain_range_db = $&gain_range_db"
.endc
.end
