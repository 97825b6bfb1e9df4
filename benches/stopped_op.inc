*-------------------------------------------------------------------------------
* stopped_op.inc    Operating-point guess for cr_top, converter stopped
*-------------------------------------------------------------------------------
* Without a guess, both of ngspice's gmin stepping methods fail on cr_top and source
* stepping then takes about 2,700 iterations an operating point. From this guess Newton
* converges at once in most loop runs (all but 19 of the 132 of a three-corner check), and
* the rest fall back on stepping as before. Logic nodes sit at a rail, the comparators in
* reset and the drivers parked. Analog levels are typed from loop_src_sweep's 0.25 mA point
* (ss_cold, 1.08 V) and only start the iteration, so any corner or sample converges to its
* own. The OTA's inner nets carry the extracted layout's names. GP, GN and the inverters'
* nets are left out, since they follow the enables.

*---- Output, bias and LDO --------------------------------------------------------
.nodeset v(vout)=0.551 v(fb)=0.551
.nodeset v(xtop.vbp)=0.602 v(xtop.xbias.vbn)=0.333 v(xtop.xbias.ns)=0.0506 v(xtop.xbias.x)=0
.nodeset v(xtop.xldo.ea)=0.539
.nodeset v(xtop.xldo.xota_nm)=0.474 v(xtop.xldo.xota_tail)=0.988 v(xtop.xldo.xota_z)=0

*---- Drivers parked --------------------------------------------------------------
.nodeset v(xtop.xconv.q0)=0 v(xtop.xconv.q90)=0 v(xtop.xconv.q180)=0 v(xtop.xconv.q270)=0
.nodeset v(xtop.xconv.p1_0)=0 v(xtop.xconv.p1_1)=0 v(xtop.xconv.p1_2)=0 v(xtop.xconv.p1_3)=0
.nodeset v(xtop.xconv.p1b_0)={vdd} v(xtop.xconv.p1b_1)={vdd} v(xtop.xconv.p1b_2)={vdd} v(xtop.xconv.p1b_3)={vdd}
.nodeset v(xtop.xconv.p2_0)={vdd} v(xtop.xconv.p2_1)={vdd} v(xtop.xconv.p2_2)={vdd} v(xtop.xconv.p2_3)={vdd}
.nodeset v(xtop.xconv.p2b_0)=0 v(xtop.xconv.p2b_1)=0 v(xtop.xconv.p2b_2)=0 v(xtop.xconv.p2b_3)=0
.nodeset v(xtop.xconv.xn0.a)=0 v(xtop.xconv.xn0.ab)={vdd} v(xtop.xconv.xn0.na)=0 v(xtop.xconv.xn0.n1)=0
+        v(xtop.xconv.xn0.n2)={vdd} v(xtop.xconv.xn0.c1m)={vdd} v(xtop.xconv.xn0.d1m)={vdd}
+        v(xtop.xconv.xn0.m11)={vdd} v(xtop.xconv.xn0.m12)=0 v(xtop.xconv.xn0.m13)={vdd}
+        v(xtop.xconv.xn0.m21)=0 v(xtop.xconv.xn0.m22)={vdd} v(xtop.xconv.xn0.m23)=0
.nodeset v(xtop.xconv.xn1.a)=0 v(xtop.xconv.xn1.ab)={vdd} v(xtop.xconv.xn1.na)=0 v(xtop.xconv.xn1.n1)=0
+        v(xtop.xconv.xn1.n2)={vdd} v(xtop.xconv.xn1.c1m)={vdd} v(xtop.xconv.xn1.d1m)={vdd}
+        v(xtop.xconv.xn1.m11)={vdd} v(xtop.xconv.xn1.m12)=0 v(xtop.xconv.xn1.m13)={vdd}
+        v(xtop.xconv.xn1.m21)=0 v(xtop.xconv.xn1.m22)={vdd} v(xtop.xconv.xn1.m23)=0
.nodeset v(xtop.xconv.xn2.a)=0 v(xtop.xconv.xn2.ab)={vdd} v(xtop.xconv.xn2.na)=0 v(xtop.xconv.xn2.n1)=0
+        v(xtop.xconv.xn2.n2)={vdd} v(xtop.xconv.xn2.c1m)={vdd} v(xtop.xconv.xn2.d1m)={vdd}
+        v(xtop.xconv.xn2.m11)={vdd} v(xtop.xconv.xn2.m12)=0 v(xtop.xconv.xn2.m13)={vdd}
+        v(xtop.xconv.xn2.m21)=0 v(xtop.xconv.xn2.m22)={vdd} v(xtop.xconv.xn2.m23)=0
.nodeset v(xtop.xconv.xn3.a)=0 v(xtop.xconv.xn3.ab)={vdd} v(xtop.xconv.xn3.na)=0 v(xtop.xconv.xn3.n1)=0
+        v(xtop.xconv.xn3.n2)={vdd} v(xtop.xconv.xn3.c1m)={vdd} v(xtop.xconv.xn3.d1m)={vdd}
+        v(xtop.xconv.xn3.m11)={vdd} v(xtop.xconv.xn3.m12)=0 v(xtop.xconv.xn3.m13)={vdd}
+        v(xtop.xconv.xn3.m21)=0 v(xtop.xconv.xn3.m22)={vdd} v(xtop.xconv.xn3.m23)=0

*---- Test comparators in reset -----------------------------------------------------
.nodeset v(xtop.xtcmp.ck1)={vdd} v(xtop.xtcmp.ck2)=0 v(xtop.xtcmp.ckb)={vdd}
.nodeset v(xtop.xtcmp.gla)=0.525 v(xtop.xtcmp.gfa)=0.551 v(xtop.xtcmp.gfb)=0.551 v(xtop.xtcmp.ghb)=0.575
.nodeset v(xtop.xtcmp.ta)=0.529 v(xtop.xtcmp.tb)=0.552
.nodeset v(xtop.xtcmp.da1)=0 v(xtop.xtcmp.da2)=0 v(xtop.xtcmp.db1)=0 v(xtop.xtcmp.db2)=0
.nodeset v(xtop.xtcmp.oa1)=0 v(xtop.xtcmp.oa2)=0 v(xtop.xtcmp.ob1)=0 v(xtop.xtcmp.ob2)=0
.nodeset v(xtop.xtcmp.sa)={vdd} v(xtop.xtcmp.ra)={vdd} v(xtop.xtcmp.sb)={vdd} v(xtop.xtcmp.rb)={vdd}
.nodeset v(xtop.xtcmp.la1)=0.915 v(xtop.xtcmp.la2)=0 v(xtop.xtcmp.lb1)=0.905 v(xtop.xtcmp.lb2)=0
.nodeset v(xtop.xtcmp.qa)={vdd} v(xtop.xtcmp.qab)=0 v(xtop.xtcmp.qb)={vdd} v(xtop.xtcmp.qbb)=0
.nodeset v(above_lo)={vdd} v(below_hi)={vdd}
