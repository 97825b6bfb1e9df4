*-------------------------------------------------------------------------------
* stopped_op.inc    Operating-point guess for cr_top, converter stopped
*-------------------------------------------------------------------------------
* Without a guess, both of ngspice's gmin stepping methods fail on cr_top and source
* stepping then takes about 2,700 iterations an operating point. ngspice starts every
* operating point of a run from these nodesets, not from the last solution. With the
* bistable nodes typed (the Johnson counter's flip-flops, the comparators' latches) and EA
* guessed from the load, Newton converged at once in all 192 loop and ldo_dc runs of a
* three-corner check (note 88). Logic nodes sit at a rail, the comparators in reset and the
* drivers parked. Analog levels are typed by process and supply from nominal runs; they
* only start the iteration, so any corner or sample converges to its own. The OTA's inner
* nets carry the extracted layout's names. GP, GN and the inverters' nets are left out,
* since they follow the enables.
* Decks that include this file set op_src and op_snk.

*---- Error amplifier by load -----------------------------------------------------
* EA moves about 70 mV from 0.25 to 1.5 mA on the source side and 40-60 mV on the sink
* side; held at the 0.25 mA source level, the 1.5 mA source and every sink point at ss_cold
* failed Newton and went to source stepping (note 87). Each deck sets op_src, the current
* the source carries, and op_snk, the current the sink takes (A), and a sweep sets them
* again with alterparam and reset. EA = a + b * I, from the nominal loop_src_sweep and
* loop_snk_sweep points at 0.25 and 1.5 mA at each corner's supply (within 7 mV at 1 mA).
.include benches/process.inc
.param op_ea = {op_snk > 0
+   ? (proc_ss ? 0.4535 - 56.9 * op_snk : (proc_ff ? 0.4044 - 35.1 * op_snk : 0.4200 - 41.5 * op_snk))
+   : (proc_ss ? 0.5206 + 75.4 * op_src : (proc_ff ? 0.5263 + 63.9 * op_src : 0.5072 + 67.2 * op_src))}
.nodeset v(xtop.xldo.ea)={op_ea}

*---- Output, bias and LDO --------------------------------------------------------
.nodeset v(vout)=0.551 v(fb)=0.551
* Bias and OTA levels by process (ss, ff, tt) at the corner's supply: the ss_cold values
* alone left every tt and ff_hot ldo_dc run to gmin stepping (VBP 0.16-0.33 V off).
.nodeset v(xtop.vbp)={vdd - (proc_ss ? 0.475 : (proc_ff ? 0.385 : 0.435))} v(xtop.xbias.x)=0
.nodeset v(xtop.xbias.vbn)={proc_ss ? 0.328 : (proc_ff ? 0.235 : 0.284)}
+        v(xtop.xbias.ns)={proc_ss ? 0.047 : (proc_ff ? 0.090 : 0.068)}
.nodeset v(xtop.xldo.xota_nm)={proc_ss ? 0.475 : (proc_ff ? 0.485 : 0.469)} v(xtop.xldo.xota_z)=0
+        v(xtop.xldo.xota_tail)={proc_ss ? 0.987 : (proc_ff ? 0.919 : 0.958)}

*---- Drivers parked --------------------------------------------------------------
.nodeset v(xtop.xconv.q0)=0 v(xtop.xconv.q90)=0 v(xtop.xconv.q180)=0 v(xtop.xconv.q270)=0
.nodeset v(xtop.xconv.p1_0)=0 v(xtop.xconv.p1_1)=0 v(xtop.xconv.p1_2)=0 v(xtop.xconv.p1_3)=0
.nodeset v(xtop.xconv.p1b_0)={vdd} v(xtop.xconv.p1b_1)={vdd} v(xtop.xconv.p1b_2)={vdd} v(xtop.xconv.p1b_3)={vdd}
.nodeset v(xtop.xconv.p2_0)={vdd} v(xtop.xconv.p2_1)={vdd} v(xtop.xconv.p2_2)={vdd} v(xtop.xconv.p2_3)={vdd}
.nodeset v(xtop.xconv.p2b_0)=0 v(xtop.xconv.p2b_1)=0 v(xtop.xconv.p2b_2)=0 v(xtop.xconv.p2b_3)=0
.nodeset v(xtop.xconv.xn0.a)=0 v(xtop.xconv.xn0.ab)={vdd} v(xtop.xconv.xn0.na)=0 v(xtop.xconv.xn0.n1)=0
+        v(xtop.xconv.xn0.n2)={vdd} v(xtop.xconv.xn0.c1m)={vdd-0.045} v(xtop.xconv.xn0.d1m)={vdd}
+        v(xtop.xconv.xn0.m11)={vdd} v(xtop.xconv.xn0.m12)=0 v(xtop.xconv.xn0.m13)={vdd}
+        v(xtop.xconv.xn0.m21)=0 v(xtop.xconv.xn0.m22)={vdd} v(xtop.xconv.xn0.m23)=0
.nodeset v(xtop.xconv.xn1.a)=0 v(xtop.xconv.xn1.ab)={vdd} v(xtop.xconv.xn1.na)=0 v(xtop.xconv.xn1.n1)=0
+        v(xtop.xconv.xn1.n2)={vdd} v(xtop.xconv.xn1.c1m)={vdd-0.045} v(xtop.xconv.xn1.d1m)={vdd}
+        v(xtop.xconv.xn1.m11)={vdd} v(xtop.xconv.xn1.m12)=0 v(xtop.xconv.xn1.m13)={vdd}
+        v(xtop.xconv.xn1.m21)=0 v(xtop.xconv.xn1.m22)={vdd} v(xtop.xconv.xn1.m23)=0
.nodeset v(xtop.xconv.xn2.a)=0 v(xtop.xconv.xn2.ab)={vdd} v(xtop.xconv.xn2.na)=0 v(xtop.xconv.xn2.n1)=0
+        v(xtop.xconv.xn2.n2)={vdd} v(xtop.xconv.xn2.c1m)={vdd-0.045} v(xtop.xconv.xn2.d1m)={vdd}
+        v(xtop.xconv.xn2.m11)={vdd} v(xtop.xconv.xn2.m12)=0 v(xtop.xconv.xn2.m13)={vdd}
+        v(xtop.xconv.xn2.m21)=0 v(xtop.xconv.xn2.m22)={vdd} v(xtop.xconv.xn2.m23)=0
.nodeset v(xtop.xconv.xn3.a)=0 v(xtop.xconv.xn3.ab)={vdd} v(xtop.xconv.xn3.na)=0 v(xtop.xconv.xn3.n1)=0
+        v(xtop.xconv.xn3.n2)={vdd} v(xtop.xconv.xn3.c1m)={vdd-0.045} v(xtop.xconv.xn3.d1m)={vdd}
+        v(xtop.xconv.xn3.m11)={vdd} v(xtop.xconv.xn3.m12)=0 v(xtop.xconv.xn3.m13)={vdd}
+        v(xtop.xconv.xn3.m21)=0 v(xtop.xconv.xn3.m22)={vdd} v(xtop.xconv.xn3.m23)=0

*---- Johnson counter parked --------------------------------------------------------
* CONV_EN low with CLK low: the enable latch holds 0, so enlb resets both flip-flops
* (f0q = f1q = 0) and gates the clock off (gck low, gckb high); each input gate passes the
* other flip-flop's output to a0 / a1. Left out, these bistable nodes made Newton fail from
* the guess and go to source stepping in loop runs at ss_cold (note 86). The stacked PMOS
* nodes float just under VIN.
.nodeset v(xtop.xconv.xj.ckn)={vdd} v(xtop.xconv.xj.len)=0 v(xtop.xconv.xj.enl)=0 v(xtop.xconv.xj.enlb)={vdd}
.nodeset v(xtop.xconv.xj.gck)=0 v(xtop.xconv.xj.gckb)={vdd} v(xtop.xconv.xj.gn)=0.04
.nodeset v(xtop.xconv.xj.a0)={vdd} v(xtop.xconv.xj.ab0)={vdd} v(xtop.xconv.xj.b0)=0 v(xtop.xconv.xj.c0)={vdd}
+        v(xtop.xconv.xj.f0q)=0 v(xtop.xconv.xj.f0qb)={vdd}
.nodeset v(xtop.xconv.xj.a1)=0 v(xtop.xconv.xj.ab1)={vdd} v(xtop.xconv.xj.b1)=0 v(xtop.xconv.xj.c1)={vdd}
+        v(xtop.xconv.xj.f1q)=0 v(xtop.xconv.xj.f1qb)={vdd}
.nodeset v(xtop.xconv.xj.m0p)={vdd-0.04} v(xtop.xconv.xj.m1p)={vdd} v(xtop.xconv.xj.s0p)={vdd-0.04}
+        v(xtop.xconv.xj.s1p)={vdd-0.04} v(xtop.xconv.xj.o0p)={vdd-0.04} v(xtop.xconv.xj.o1p)={vdd}
+        v(xtop.xconv.xj.o2p)={vdd-0.04} v(xtop.xconv.xj.o3p)={vdd}

*---- Test comparators in reset -----------------------------------------------------
.nodeset v(xtop.xtcmp.ck1)={vdd} v(xtop.xtcmp.ck2)=0 v(xtop.xtcmp.ckb)={vdd}
.nodeset v(xtop.xtcmp.gla)=0.525 v(xtop.xtcmp.gfa)=0.551 v(xtop.xtcmp.gfb)=0.551 v(xtop.xtcmp.ghb)=0.575
.nodeset v(xtop.xtcmp.ta)={proc_ss ? 0.527 : (proc_ff ? 0.565 : 0.548)}
+        v(xtop.xtcmp.tb)={proc_ss ? 0.550 : (proc_ff ? 0.580 : 0.566)}
.nodeset v(xtop.xtcmp.da1)=0 v(xtop.xtcmp.da2)=0 v(xtop.xtcmp.db1)=0 v(xtop.xtcmp.db2)=0
.nodeset v(xtop.xtcmp.oa1)=0 v(xtop.xtcmp.oa2)=0 v(xtop.xtcmp.ob1)=0 v(xtop.xtcmp.ob2)=0
.nodeset v(xtop.xtcmp.sa)={vdd} v(xtop.xtcmp.ra)={vdd} v(xtop.xtcmp.sb)={vdd} v(xtop.xtcmp.rb)={vdd}
.nodeset v(xtop.xtcmp.la1)={vdd-0.18} v(xtop.xtcmp.la2)=0 v(xtop.xtcmp.lb1)={vdd-0.18} v(xtop.xtcmp.lb2)=0
.nodeset v(xtop.xtcmp.qa)={vdd} v(xtop.xtcmp.qab)=0 v(xtop.xtcmp.qb)={vdd} v(xtop.xtcmp.qbb)=0
.nodeset v(above_lo)={vdd} v(below_hi)={vdd}
