* ============================================================================
* supply.sp  Supply and input common mode ramped from zero
* ============================================================================
* The transient starts with the supply, the inputs and pd at zero, so its
* first operating point is trivial, and the supply and the input common mode
* rise together in 20 ns with pd high. The input sources sit on lift, which
* ramps from -common to zero. DC, AC and noise analyses take the dc values:
* vdd and zero lift.

.param common=2.5 tsupply=20n

vvcc  vcc  0 dc {vdd} pwl(0 0          {tsupply} {vdd})
vlift lift 0 dc 0     pwl(0 {-common} {tsupply} 0)
