Nagvara cmfb bench
* ============================================================================
* cmfb.sp  Phase margin of the output common-mode loop
* ============================================================================
* The loop is cut in AC only. Voltage and current are injected at the cut,
* so each side keeps its load, and the loop stays closed in DC.

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Loop cut
* ----------------------------------------------------------------------------
* The cut sits inside a copy of the top cell, so the seeded node names
* are those of every other bench.

.subckt vga_cut inp inn outp outn code0 code1 code2 code3 code4 code5 pd
+ vcc gnd
xcore inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcmfb cut
+ vcc gnd vga_core
vinj cut vcmfb dc 0 ac 1
iinj 0 vcmfb dc 0 ac 0
.ends vga_cut

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/code.sp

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
vpd  spd 0     pwl(0 0 {tsupply} {vdd} 50n {vdd} 51n 0)
rpd  spd pd    1k

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcc 0 vga_cut
cldp outp 0 2p
cldn outn 0 2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

save xdut.vcmfb xdut.cut i(v.xdut.vinj)
ac dec 40 1k 3G
let voltage_ratio = -v(xdut.vcmfb) / v(xdut.cut)

alter @v.xdut.vinj[acmag] = 0
alter @i.xdut.iinj[acmag] = 1
ac dec 40 1k 3G
let forward = -i(v.xdut.vinj)
let current_ratio = -(forward - 1) / forward

let voltage_ratio = ac1.voltage_ratio
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_phase at=$&unity
let pm_deg = 180 + phase
echo "pm_deg = $&pm_deg"
.endc
.end
