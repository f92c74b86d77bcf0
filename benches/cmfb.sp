Nagvara cmfb bench
* ============================================================================
* cmfb.sp  Phase margin of the output common-mode loop
* ============================================================================
* Voltage and current are injected at the cut, so each side keeps its load.

.include $ROOT/spice/vga.spice
.param code=0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/cmbreak.sp

* the wake run starts from the powered-down .op
.param pdstart={vdd}

vvcc vcc 0 {vdd}
vsp  sp  0 dc 2.5
vsn  sn  0 dc 2.5
rsp  sp  inp   50
rsn  sn  inn   50
rc0  s0  code0 1k
rc1  s1  code1 1k
rc2  s2  code2 1k
rc3  s3  code3 1k
rc4  s4  code4 1k
rc5  s5  code5 1k
vpd  spd 0     pwl(0 {pdstart} 50n {pdstart} 51n 0)
rpd  spd pd    1k

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 pd cmout cmin
+ vcc 0 vga_core
cldp outp 0 2p
cldn outn 0 2p

* loop cut
cbrk cmout cut   {close_farad}
vinj cmin  cut   dc 0 ac 1
iinj 0     cmout dc 0 ac 0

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
alterparam pdstart = 0
reset

* residual of the DC break
op
let cm_error_mv = (v(cmout) - v(cmin)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
destroy all

save v(cmin) v(cmout) i(vinj)

ac dec 40 1k 3G
let voltage_ratio = -v(cmout) / v(cmin)

alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 3G
let forward = -i(vinj)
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
