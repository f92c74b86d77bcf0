Nagvara sleep bench
* ============================================================================
* sleep.sp  Supply current powered down, from a transient
* ============================================================================

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp

vvcc vcc 0 {vdd}
.include $ROOT/benches/include/code.sp

vsp sp  0 dc 2.5
vsn sn  0 dc 2.5
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 {vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vvcc)

tran 5n 0.6u
let drawn = -i(vvcc)
meas tran average avg drawn from=0.2u to=0.6u
let idd_ua = average * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
