Nagvara vce bench
* ============================================================================
* vce.sp  Largest npn collector-emitter voltage in every state
* ============================================================================
* Every npn of the netlist is watched from 150 ns, after the supply ramp.

.include $ROOT/spice/vga.spice
.param code=0 output_drive=0.03 input_drive=0.6 tone_start=0.9u input_start=1.3u
.param pd_fall=200n pd_rise=1.8u

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/code.sp

* Tones by sources in series: 1 Vpp output from tone_start, then 1.2 Vpp
* input from input_start to the end. Each starts at a whole period, so the
* sum stays continuous.
vcom cm  lift dc {common}
vsp1 sp1 cm  dc 0 sin(0 {output_drive/2}                 5meg {tone_start})
vsp2 sp  sp1 dc 0 sin(0 {(input_drive - output_drive)/2} 5meg {input_start})
vsn1 sn1 cm  dc 0 sin(0 {-output_drive/2}                5meg {tone_start})
vsn2 sn  sn1 dc 0 sin(0 {(output_drive - input_drive)/2} 5meg {input_start})
rsp  sp  inp 50
rsn  sn  inn 50

* powered down until pd_fall and again from pd_rise
vpd spd 0 pwl(0 0 {tsupply} {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0 {pd_rise} 0 {pd_rise + 1n} {vdd})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Each case of code and common mode has five records. Record 0 wakes with no
* tone at 200 ns, carries 1 Vpp output from 0.9 us and 1.2 Vpp input from
* 1.3 us, and powers down under that input at 1.8 us. Records 1 to 4 wake
* under the 1.2 Vpp input, with pd falling 25 ns apart over half a period,
* since the peak comes where a negative half-cycle of the clipped output
* meets the common-mode settling, on one output or the other.

.control
set num_threads=1
save v(sp) v(sn)
* saves written by python3 -m nagvara.netlist
save v(outn) v(outp) v(vcc) v(xdut.xcore.ca) v(xdut.xcore.cb) v(xdut.xcore.dmy) v(xdut.xcore.ln) v(xdut.xcore.lp) v(xdut.xcore.n0) v(xdut.xcore.p0) v(xdut.xcore.vcm) v(xdut.xcore.xbias.degen) v(xdut.xcore.xbias.left) v(xdut.xcore.xbias.pgate) v(xdut.xcore.xbias.quadbase) v(xdut.xcore.xbias.right) v(xdut.xcore.xbias.shielded) v(xdut.xcore.xbias.shift) v(xdut.xcore.xinbuf.collector_n) v(xdut.xcore.xinbuf.collector_p) v(xdut.xcore.xoutbuf.cn) v(xdut.xcore.xoutbuf.cp) v(xdut.xcore.xpairs.e0) v(xdut.xcore.xpairs.e1) v(xdut.xcore.xpairs.e10) v(xdut.xcore.xpairs.e11) v(xdut.xcore.xpairs.e12) v(xdut.xcore.xpairs.e13) v(xdut.xcore.xpairs.e14) v(xdut.xcore.xpairs.e15) v(xdut.xcore.xpairs.e2) v(xdut.xcore.xpairs.e3) v(xdut.xcore.xpairs.e4) v(xdut.xcore.xpairs.e5) v(xdut.xcore.xpairs.e6) v(xdut.xcore.xpairs.e7) v(xdut.xcore.xpairs.e8) v(xdut.xcore.xpairs.e9)
* end of saves
* Vectors made before the first analysis stay in the const plot, which
* every later plot sees.
let vce_max_v = 0
let run = 0
let record = 0
let fall_now = 0
let stop_now = 0
let record_max = 0
while run < 4
  let code_now   = 63 * (run - 2 * floor(run / 2))
  let common_now = 2.4 + 0.2 * floor(run / 2)
  alterparam code = $&code_now
  alterparam common = $&common_now
  alterparam output_drive = 0.03
  alterparam tone_start = 0
  alterparam input_start = 1.3e-6
  alterparam pd_fall = 200e-9
  alterparam pd_rise = 1.8e-6
  reset
  tran 1n 0.8u 0 2n
  let outdiff = v(outp) - v(outn)
  let indiff = v(sp) - v(sn)
  meas tran outswing pp outdiff from=0.6u to=0.8u
  meas tran inswing pp indiff from=0.6u to=0.8u
  let drive = 0.5 * inswing / outswing

  let record = 0
  while record < 5
    if record = 0
      alterparam output_drive = $&drive
      alterparam tone_start = 0.9e-6
      reset
      tran 1n 2.2u 150n 2n
    else
      let fall_now = 75e-9 + 25e-9 * record
      let stop_now = fall_now + 0.65e-6
      alterparam tone_start = 0
      alterparam input_start = 0
      alterparam pd_fall = $&fall_now
      alterparam pd_rise = 10e-6
      reset
      tran 1n $&stop_now 150n 2n
    end

* probes written by python3 -m nagvara.netlist
  let worst = vector(47)
  let worst[0] = vecmax(v(vcc) - v(xdut.xcore.vcm))
  let worst[1] = vecmax(v(vcc) - v(xdut.xcore.xinbuf.collector_n))
  let worst[2] = vecmax(v(vcc) - v(xdut.xcore.xinbuf.collector_p))
  let worst[3] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e0))
  let worst[4] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e1))
  let worst[5] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e10))
  let worst[6] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e11))
  let worst[7] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e12))
  let worst[8] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e13))
  let worst[9] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e14))
  let worst[10] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e15))
  let worst[11] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e2))
  let worst[12] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e3))
  let worst[13] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e4))
  let worst[14] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e5))
  let worst[15] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e6))
  let worst[16] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e7))
  let worst[17] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e8))
  let worst[18] = vecmax(v(xdut.xcore.ca) - v(xdut.xcore.xpairs.e9))
  let worst[19] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e0))
  let worst[20] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e1))
  let worst[21] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e10))
  let worst[22] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e11))
  let worst[23] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e12))
  let worst[24] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e13))
  let worst[25] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e14))
  let worst[26] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e15))
  let worst[27] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e2))
  let worst[28] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e3))
  let worst[29] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e4))
  let worst[30] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e5))
  let worst[31] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e6))
  let worst[32] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e7))
  let worst[33] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e8))
  let worst[34] = vecmax(v(xdut.xcore.cb) - v(xdut.xcore.xpairs.e9))
  let worst[35] = vecmax(v(xdut.xcore.dmy))
  let worst[36] = vecmax(v(xdut.xcore.ln) - v(xdut.xcore.ca))
  let worst[37] = vecmax(v(xdut.xcore.lp) - v(xdut.xcore.cb))
  let worst[38] = vecmax(v(xdut.xcore.xbias.left))
  let worst[39] = vecmax(v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.shift))
  let worst[40] = vecmax(v(xdut.xcore.xbias.quadbase) - v(xdut.xcore.xbias.left))
  let worst[41] = vecmax(v(xdut.xcore.xbias.right) - v(xdut.xcore.xbias.degen))
  let worst[42] = vecmax(v(xdut.xcore.xbias.shielded) - v(xdut.xcore.xbias.right))
  let worst[43] = vecmax(v(xdut.xcore.xinbuf.collector_n) - v(xdut.xcore.n0))
  let worst[44] = vecmax(v(xdut.xcore.xinbuf.collector_p) - v(xdut.xcore.p0))
  let worst[45] = vecmax(v(xdut.xcore.xoutbuf.cn) - v(outn))
  let worst[46] = vecmax(v(xdut.xcore.xoutbuf.cp) - v(outp))
* end of probes
    let record_max = vecmax(worst)
    echo "case code $&code_now common $&common_now record $&record vce $&record_max"
    if record_max > vce_max_v
      let vce_max_v = record_max
    end
    let record = record + 1
  end
  let run = run + 1
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
