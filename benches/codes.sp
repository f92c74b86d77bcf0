Nagvara codes bench
* ============================================================================
* codes.sp  Gain step over all 64 codes
* ============================================================================
* Each code's operating point starts from the last one's, so the sweep is an
* alter of vcode with no reset.

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/codebits.sp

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

let level = vector(64)
let step = 0
while step < 64
  alter vcode dc = $&step
  ac lin 1 1e6 1e6
  let level[step] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy
  let step = step + 1
end

let rise = level[1,63] - level[0,62]
let rise_max_db = vecmax(rise)
let span_db = level[0] - level[63]
echo "rise_max_db = $&rise_max_db"
echo "span_db = $&span_db"
.endc
.end
