Nagvara codes bench
* ============================================================================
* codes.sp  Gain step over all 64 codes
* ============================================================================
* Every code's .op starts from the nodesets of the code-0 wake, so the DAC
* step alone separates it from the seed.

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

* gain at 1 MHz, code by code
setplot new
set table = $curplot
let gains = vector(64)
save outp outn
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $step
  reset
  ac lin 1 1e6 1e6
  let {$table}.gains[$step] = vdb(outp, outn)
end

setplot $table
let rises = gains[1,63] - gains[0,62]
let rise_max_db = vecmax(rises)
let span_db = gains[0] - gains[63]
echo "rise_max_db = $&rise_max_db"
echo "span_db = $&span_db"
.endc
.end
