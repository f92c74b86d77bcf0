* ============================================================================
* codebits.sp  Code pins from the voltage of node code
* ============================================================================
* vcode sets the code as a voltage, so a dc sweep or an alter steps it.

vcode code 0 dc 0
bc0 s0 0 v = vdd*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
bc1 s1 0 v = vdd*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bc2 s2 0 v = vdd*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bc3 s3 0 v = vdd*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bc4 s4 0 v = vdd*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5 s5 0 v = vdd*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
