* ============================================================================
* seed.sp  Operating point seeded from a settled wake
* ============================================================================
* settle.sp sets every ns_, nb_ and nt_ parameter to the node's voltage at
* the end of a wake transient. From ngspice's default start the awake .op of
* the whole IP does not converge, and without the thermal nodes of the
* self-heated devices the seeded one does not either.

.param ns_outp=0 ns_outn=0 ns_inp=0 ns_inn=0 ns_vcmfb=0
+ ns_ca=0  ns_cb=0  ns_lp=0  ns_ln=0  ns_pdb=0
+ ns_vbn=0 ns_vbp=0 ns_vbt=0 ns_vcb=0 ns_vcm=0
+ ns_p0=0  ns_p1=0  ns_p2=0  ns_p3=0  ns_p4=0  ns_p5=0  ns_p6=0  ns_p7=0
+ ns_p8=0  ns_p9=0  ns_p10=0 ns_p11=0 ns_p12=0 ns_p13=0 ns_p14=0 ns_p15=0
+ ns_n0=0  ns_n1=0  ns_n2=0  ns_n3=0  ns_n4=0  ns_n5=0  ns_n6=0  ns_n7=0
+ ns_n8=0  ns_n9=0  ns_n10=0 ns_n11=0 ns_n12=0 ns_n13=0 ns_n14=0 ns_n15=0
+ nb_degen=0 nb_hold=0 nb_holdb=0 nb_kick=0 nb_kickpath=0 nb_left=0
+ nb_pgate=0 nb_quadbase=0 nb_right=0 nb_shielded=0 nb_shieldgate=0
+ nb_shift=0 nb_sleepb=0 nb_sleepstack=0 nb_vcbgate=0 nb_vcbref=0
+ nb_vcmbase=0
+ nt_cp0=0 nt_cp1=0 nt_cp2=0 nt_cp3=0 nt_cn0=0 nt_cn1=0 nt_cn2=0 nt_cn3=0
+ nt_fp=0 nt_fn=0

* pins, loop and core nodes
.nodeset v(outp)={ns_outp} v(outn)={ns_outn} v(inp)={ns_inp} v(inn)={ns_inn}
+ v(xdut.vcmfb)={ns_vcmfb}
+ v(xdut.xcore.ca)={ns_ca}   v(xdut.xcore.cb)={ns_cb}
+ v(xdut.xcore.lp)={ns_lp}   v(xdut.xcore.ln)={ns_ln}
+ v(xdut.xcore.pdb)={ns_pdb} v(xdut.xcore.vbn)={ns_vbn}
+ v(xdut.xcore.vbp)={ns_vbp} v(xdut.xcore.vbt)={ns_vbt}
+ v(xdut.xcore.vcb)={ns_vcb} v(xdut.xcore.vcm)={ns_vcm}

* ladder taps
.nodeset v(xdut.xcore.p0)={ns_p0}   v(xdut.xcore.p1)={ns_p1}
+ v(xdut.xcore.p2)={ns_p2}   v(xdut.xcore.p3)={ns_p3}
+ v(xdut.xcore.p4)={ns_p4}   v(xdut.xcore.p5)={ns_p5}
+ v(xdut.xcore.p6)={ns_p6}   v(xdut.xcore.p7)={ns_p7}
+ v(xdut.xcore.p8)={ns_p8}   v(xdut.xcore.p9)={ns_p9}
+ v(xdut.xcore.p10)={ns_p10} v(xdut.xcore.p11)={ns_p11}
+ v(xdut.xcore.p12)={ns_p12} v(xdut.xcore.p13)={ns_p13}
+ v(xdut.xcore.p14)={ns_p14} v(xdut.xcore.p15)={ns_p15}
.nodeset v(xdut.xcore.n0)={ns_n0}   v(xdut.xcore.n1)={ns_n1}
+ v(xdut.xcore.n2)={ns_n2}   v(xdut.xcore.n3)={ns_n3}
+ v(xdut.xcore.n4)={ns_n4}   v(xdut.xcore.n5)={ns_n5}
+ v(xdut.xcore.n6)={ns_n6}   v(xdut.xcore.n7)={ns_n7}
+ v(xdut.xcore.n8)={ns_n8}   v(xdut.xcore.n9)={ns_n9}
+ v(xdut.xcore.n10)={ns_n10} v(xdut.xcore.n11)={ns_n11}
+ v(xdut.xcore.n12)={ns_n12} v(xdut.xcore.n13)={ns_n13}
+ v(xdut.xcore.n14)={ns_n14} v(xdut.xcore.n15)={ns_n15}

* bias core
.nodeset v(xdut.xcore.xbias.degen)={nb_degen}
+ v(xdut.xcore.xbias.hold)={nb_hold}
+ v(xdut.xcore.xbias.holdb)={nb_holdb}
+ v(xdut.xcore.xbias.kick)={nb_kick}
+ v(xdut.xcore.xbias.kickpath)={nb_kickpath}
+ v(xdut.xcore.xbias.left)={nb_left}
+ v(xdut.xcore.xbias.pgate)={nb_pgate}
+ v(xdut.xcore.xbias.quadbase)={nb_quadbase}
+ v(xdut.xcore.xbias.right)={nb_right}
+ v(xdut.xcore.xbias.shielded)={nb_shielded}
+ v(xdut.xcore.xbias.shieldgate)={nb_shieldgate}
+ v(xdut.xcore.xbias.shift)={nb_shift}
+ v(xdut.xcore.xbias.sleepb)={nb_sleepb}
+ v(xdut.xcore.xbias.sleepstack)={nb_sleepstack}
+ v(xdut.xcore.xbias.vcbgate)={nb_vcbgate}
+ v(xdut.xcore.xbias.vcbref)={nb_vcbref}
+ v(xdut.xcore.xbias.vcmbase)={nb_vcmbase}

* temperature rise of the self-heated cascodes and output followers
.nodeset v(xdut.xcore.xload.xqcp[0].t)={nt_cp0} v(xdut.xcore.xload.xqcp[1].t)={nt_cp1}
+ v(xdut.xcore.xload.xqcp[2].t)={nt_cp2} v(xdut.xcore.xload.xqcp[3].t)={nt_cp3}
+ v(xdut.xcore.xload.xqcn[0].t)={nt_cn0} v(xdut.xcore.xload.xqcn[1].t)={nt_cn1}
+ v(xdut.xcore.xload.xqcn[2].t)={nt_cn2} v(xdut.xcore.xload.xqcn[3].t)={nt_cn3}
+ v(xdut.xcore.xoutbuf.xqfp.t)={nt_fp} v(xdut.xcore.xoutbuf.xqfn.t)={nt_fn}
