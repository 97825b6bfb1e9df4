* cr_johnson -- clock gate and 2-bit Johnson counter: four 12.5 MHz phases from the 50 MHz clock
*
* EN high: the counter runs 00 -> 10 -> 11 -> 01 (Q0 Q90), one state per CLK period (20 ns);
*   Q0 is high for 40 ns of every 80 ns, Q90 lags Q0 by 20 ns (90 deg), Q180 = not Q0, Q270 = not Q90.
* EN low: both flip-flops are held in reset and all four outputs are LOW (every cr_sc_cell parks).
* Clock gate: a latch, transparent while CLK is low, samples EN into ENL; GCLK = CLK and ENL. ENL changes
* only while CLK is low, so GCLK has no runt pulse, and reset is released half a clock before the first
* GCLK edge. When stopped only the input inverter and the latch's transmission gates see CLK.
* Flip-flops: static transmission-gate master-slave, positive edge, reset to Q = 0 through the NOR gates.
* Logic devices: NMOS 0.5 um, PMOS 1 um (2 um where two are in series), L = 0.13 um; speed is no issue at
* 50 MHz (a stage is ~30 ps tt: inverter_tt.csv, the 1/2 um unit into 5 fF, 29-30 ps; 42 ps at ss_cold);
* the outputs are NOR2 gates with 1 um NMOS / 4 um PMOS to drive the phase wire (~60 fF) and one cr_nov
* input (~3 fF) with edges well under 1 ns.

.subckt cr_johnson VIN VSS CLK EN Q0 Q90 Q180 Q270

* ---- input buffer and clock-gate latch
* ckn = not CLK (the only node that toggles while stopped, besides the latch gates)
xi1  ckn  CLK  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xi2  ckn  CLK  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* latch input TG: on while CLK low (NMOS gate ckn, PMOS gate CLK)
xl1  len  ckn  EN   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2  len  CLK  EN   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
* enlb = not len (= reset, active high); enl = not enlb
xl3  enlb len  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xl4  enlb len  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xl5  enl  enlb VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xl6  enl  enlb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* latch feedback TG: enl back to len while CLK high
xl7  len  CLK  enl  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xl8  len  ckn  enl  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
* gckb = NAND(CLK, enl); gck = not gckb. Both flip-flops' clock pair.
xg1  gckb CLK  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xg2  gckb enl  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xg3  gckb CLK  gn   VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xg4  gn   enl  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xg5  gck  gckb VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xg6  gck  gckb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* ---- flip-flop 0: D = f1qb, Q = f0q, QB = f0qb
* master: TG in while gck low; a0 -> b0 = NOR(a0, enlb); feedback ab0 = not b0 back while gck high
xm01 a0   gckb f1qb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm02 a0   gck  f1qb VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xm03 m0p  a0   VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xm04 b0   enlb m0p  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xm05 b0   a0   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm06 b0   enlb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* keepers (feedback inverter and TG) 0.3-0.5 um so that the 0.5 um input TG overwrites them
xm07 ab0  b0   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xm08 ab0  b0   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm09 a0   gck  ab0  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 a0   gckb ab0  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave: TG in while gck high; c0 -> f0q = NOR(c0, enlb); feedback f0qb = not f0q back while gck low
xs01 c0   gck  b0   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs02 c0   gckb b0   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xs03 s0p  c0   VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xs04 f0q  enlb s0p  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xs05 f0q  c0   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs06 f0q  enlb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs07 f0qb f0q  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xs08 f0qb f0q  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs09 c0   gckb f0qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs10 c0   gck  f0qb VIN sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- flip-flop 1: D = f0q, Q = f1q, QB = f1qb (same sizes as flip-flop 0)
xm11 a1   gckb f0q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm12 a1   gck  f0q  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xm13 m1p  a1   VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xm14 b1   enlb m1p  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xm15 b1   a1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm16 b1   enlb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm17 ab1  b1   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xm18 ab1  b1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm19 a1   gck  ab1  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20 a1   gckb ab1  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xs11 c1   gck  b1   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs12 c1   gckb b1   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xs13 s1p  c1   VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xs14 f1q  enlb s1p  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xs15 f1q  c1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs16 f1q  enlb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs17 f1qb f1q  VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xs18 f1qb f1q  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs19 c1   gckb f1qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs20 c1   gck  f1qb VIN sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- outputs: NOR(x, enlb) forces all four low while stopped; one NOR delay on every output
* Q0 = not f0qb, Q180 = not f0q, Q90 = not f1qb, Q270 = not f1q (while running)
xo01 o0p  f0qb VIN  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo02 Q0   enlb o0p  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo03 Q0   f0qb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo04 Q0   enlb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo11 o1p  f0q  VIN  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo12 Q180 enlb o1p  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo13 Q180 f0q  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo14 Q180 enlb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo21 o2p  f1qb VIN  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo22 Q90  enlb o2p  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo23 Q90  f1qb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo24 Q90  enlb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo31 o3p  f1q  VIN  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo32 Q270 enlb o3p  VIN sg13_lv_pmos w=4u   l=0.13u ng=1
xo33 Q270 f1q  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xo34 Q270 enlb VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

.ends cr_johnson
