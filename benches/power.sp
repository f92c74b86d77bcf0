Nagvara power bench
* ============================================================================
* power.sp  Supply power, active, from a transient
* ============================================================================

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/code.sp

vsp sp  0 dc 2.5
vsn sn  0 dc 2.5
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vcc) i(vvcc)

tran 1n 0.4u
let supply = -v(vcc) * i(vvcc)
meas tran average avg supply from=0.2u to=0.4u
let power_mw = average * 1e3
echo "power_mw = $&power_mw"
.endc
.end
