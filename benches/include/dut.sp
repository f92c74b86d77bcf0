* ============================================================================
* dut.sp  Nagvara with its bench pins and output loads
* ============================================================================
* The bench drives inp and inn through its own 50 ohm resistors, and s0 to
* s5 (code) and spd (pd), and supplies vcc.

* source impedances
rc0  s0  code0 1k
rc1  s1  code1 1k
rc2  s2  code2 1k
rc3  s3  code3 1k
rc4  s4  code4 1k
rc5  s5  code5 1k
rpd  spd pd    1k

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 pd vcc 0 vga

* output loads
cldp outp 0 2p
cldn outn 0 2p
