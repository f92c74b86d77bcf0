Nagvara array bench
* ============================================================================
* array.sp  Bandwidth of the pair array's transconductance
* ============================================================================
* Each tap sees its code-0 voltage through the follower and ladder resistance
* that it has in the whole IP.

.param vtop=1.7 vcasc=1.9 step=6.48m rseg=60 rfollow=50 itail=200u

* ----------------------------------------------------------------------------
* Tap drive
* ----------------------------------------------------------------------------

.subckt tapdrive out top index=0
btap top mid v = index * step * (temper + 273.15) / 300.15
rtap mid out {rfollow + index * rseg}
.ends tapdrive

vsigp topp 0 dc {vtop} ac 0.5
vsign topn 0 dc {vtop} ac 0.5 180

xp0  p0  topp tapdrive index=0
xp1  p1  topp tapdrive index=1
xp2  p2  topp tapdrive index=2
xp3  p3  topp tapdrive index=3
xp4  p4  topp tapdrive index=4
xp5  p5  topp tapdrive index=5
xp6  p6  topp tapdrive index=6
xp7  p7  topp tapdrive index=7
xp8  p8  topp tapdrive index=8
xp9  p9  topp tapdrive index=9
xp10 p10 topp tapdrive index=10
xp11 p11 topp tapdrive index=11
xp12 p12 topp tapdrive index=12
xp13 p13 topp tapdrive index=13
xp14 p14 topp tapdrive index=14
xp15 p15 topp tapdrive index=15
xn0  n0  topn tapdrive index=0
xn1  n1  topn tapdrive index=1
xn2  n2  topn tapdrive index=2
xn3  n3  topn tapdrive index=3
xn4  n4  topn tapdrive index=4
xn5  n5  topn tapdrive index=5
xn6  n6  topn tapdrive index=6
xn7  n7  topn tapdrive index=7
xn8  n8  topn tapdrive index=8
xn9  n9  topn tapdrive index=9
xn10 n10 topn tapdrive index=10
xn11 n11 topn tapdrive index=11
xn12 n12 topn tapdrive index=12
xn13 n13 topn tapdrive index=13
xn14 n14 topn tapdrive index=14
xn15 n15 topn tapdrive index=15

* ----------------------------------------------------------------------------
* Array, collectors and tail mirror
* ----------------------------------------------------------------------------

xarr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ ca cb vbt vcc vcc 0 dmy vga_pairs
* row dummies, fed as in the whole IP
xrdmy vcc dmy 0 rhigh w=0.5e-6 l=82e-6 b=0

vca ca 0 dc {vcasc}
vcb cb 0 dc {vcasc}

vvcc vcc 0 {vdd}
bref vcc vbt i = itail * (temper + 273.15) / 300.15
xref vbt vbt 0 0 sg13_hv_nmos w=64u l=2u ng=8 m=1 as=21.76p ad=21.76p
+ ps=128.7u pd=128.7u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vca) i(vcb)

op
let tail_ma = -(i(vca) + i(vcb)) * 1e3
echo "tail_ma = $&tail_ma"

ac dec 40 100k 100G
let gm_db = db(i(vca) - i(vcb))
meas ac gm_low find gm_db at=100k
let edge = gm_low - 3
meas ac f3db when gm_db=$&edge fall=1
let gm_ms = 10^(gm_low / 20) * 1e3
let bw_mhz = f3db / 1e6
echo "gm_ms = $&gm_ms"
echo "bw_mhz = $&bw_mhz"
.endc
.end
