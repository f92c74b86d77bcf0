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

.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/cmbreak.sp

rc0  s0  code0 1k
rc1  s1  code1 1k
rc2  s2  code2 1k
rc3  s3  code3 1k
rc4  s4  code4 1k
rc5  s5  code5 1k
rpd  spd pd    1k

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 pd cmout cmin
+ vcc 0 vga_core
cbrk cmout cmin {close_farad}
cldp outp 0 2p
cldn outn 0 2p

vdm dm  0 dc 0 ac 1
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
set num_threads=1

* wake with the loop closed
save v(cmin) v(cmout)
tran 2n 2u
let settled = v(cmin)[length(v(cmin)) - 1]
alterparam cmguess = $&settled
alterparam hold_ohm = 1m
alterparam hold_henry = 1e9
alterparam close_ohm = 1e12
alterparam close_farad = 1
reset

* residual of the DC break
op
let cm_error_mv = (v(cmout) - v(cmin)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
destroy all

noise v(outp, outn) vdm lin 1 5e6 5e6
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
