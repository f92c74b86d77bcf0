Nagvara startup bench
* ============================================================================
* startup.sp  Bias core settling from a supply ramp and from pd
* ============================================================================
* The bias runs inside the whole IP, so everything that loads it is present.

.include $ROOT/spice/vga.spice
.param asleep=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/code.sp
.param code=0

.include $ROOT/benches/include/supply.sp

vsp  sp  lift dc 2.5
vsn  sn  lift dc 2.5
rsp  sp  inp   50
rsn  sn  inn   50
rc0  s0  code0 1k
rc1  s1  code1 1k
rc2  s2  code2 1k
rc3  s3  code3 1k
rc4  s4  code4 1k
rc5  s5  code5 1k
* 20 ns, not {tsupply}: the supply-ramp run sets tsupply to 10 us with pd low
vpd  spd 0 pwl(0 0 20n {vdd*asleep} 500n {vdd*asleep} 501n 0)
rpd  spd pd    1k

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcc 0 vga
cldp outp 0 2p
cldn outn 0 2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vcc) v(pd) v(xdut.xcore.xbias.degen)

alterparam tsupply = 10u
reset
tran 2n 13u
linearize v(xdut.xcore.xbias.degen) v(vcc)
wrdata ramp.txt v(xdut.xcore.xbias.degen) v(vcc)

alterparam tsupply = 20n
alterparam asleep = 1
reset
tran 1n 3u
linearize v(xdut.xcore.xbias.degen) v(pd)
wrdata pd.txt v(xdut.xcore.xbias.degen) v(pd)
.endc
.end
