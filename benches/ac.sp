Nagvara ac bench
* ============================================================================
* ac.sp  Gain and bandwidth at codes 0 and 63
* ============================================================================
* The 1 mV tones keep the gain within 0.01 dB of its small-signal value; a
* transient stands in for .ac until the awake .op is plain.

.include $ROOT/spice/vga.spice

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/supply.sp

* 4 mV at 1 MHz and 1 mV at every other tone, peak differential
bsp sp lift v = 2.5
+ + 0.002*sin(1e6*2*pi*time)
+ + 0.0005*sin(10e6*2*pi*time)
+ + 0.0005*sin(20e6*2*pi*time)
+ + 0.0005*sin(40e6*2*pi*time)
+ + 0.0005*sin(60e6*2*pi*time)
+ + 0.0005*sin(80e6*2*pi*time)
+ + 0.0005*sin(100e6*2*pi*time)
+ + 0.0005*sin(130e6*2*pi*time)
+ + 0.0005*sin(160e6*2*pi*time)
+ + 0.0005*sin(200e6*2*pi*time)
+ + 0.0005*sin(250e6*2*pi*time)
+ + 0.0005*sin(320e6*2*pi*time)
bsn sn lift v = 2.5
+ - 0.002*sin(1e6*2*pi*time)
+ - 0.0005*sin(10e6*2*pi*time)
+ - 0.0005*sin(20e6*2*pi*time)
+ - 0.0005*sin(40e6*2*pi*time)
+ - 0.0005*sin(60e6*2*pi*time)
+ - 0.0005*sin(80e6*2*pi*time)
+ - 0.0005*sin(100e6*2*pi*time)
+ - 0.0005*sin(130e6*2*pi*time)
+ - 0.0005*sin(160e6*2*pi*time)
+ - 0.0005*sin(200e6*2*pi*time)
+ - 0.0005*sin(250e6*2*pi*time)
+ - 0.0005*sin(320e6*2*pi*time)
rsp sp  inp 50
rsn sn  inn 50
vpd spd 0 pwl(0 0 {tsupply} {vdd} 100n {vdd} 101n 0)

* code 0, then 63 from 2 us
vc0 s0 0 pwl(0 0 2u 0 2.001u {vdd})
vc1 s1 0 pwl(0 0 2u 0 2.001u {vdd})
vc2 s2 0 pwl(0 0 2u 0 2.001u {vdd})
vc3 s3 0 pwl(0 0 2u 0 2.001u {vdd})
vc4 s4 0 pwl(0 0 2u 0 2.001u {vdd})
vc5 s5 0 pwl(0 0 2u 0 2.001u {vdd})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

tran 0.2n 4u 1u 0.2n
linearize v(outp) v(outn) v(inp) v(inn)
wrdata ac.txt v(outp) - v(outn) v(inp) - v(inn)
.endc
.end
