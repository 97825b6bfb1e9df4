*-------------------------------------------------------------------------------
* cr_tcmp.sp    Window test comparator, two latched StrongARMs
*-------------------------------------------------------------------------------
.subckt cr_tcmp VIN VSS FB VWIN_LO VWIN_HI CLK_CMP ABOVE_LO BELOW_HI

*---- Strobe buffer ------------------------------------------------------------
xck1n  ck1   CLK_CMP  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; small pin load
xck1p  ck1   CLK_CMP  VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xck2n  ck2   ck1      VSS   VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   ; fan-out 3
xck2p  ck2   ck1      VIN   VIN  sg13_lv_pmos  w=3u    l=0.13u  ng=2
xck3n  ckb   ck2      VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2   ; 60 fF of tails and resets
xck3p  ckb   ck2      VIN   VIN  sg13_lv_pmos  w=8u    l=0.13u  ng=4
Cw_ckb ckb   VSS  10f                                                  ; 80 um of M2 to both tails

*---- Input filters ------------------------------------------------------------
* Each gate sits behind its own 10 kohm and 2 pF so that the strobe's kick is
* common mode. Straight to the pins, FB read 30-90 mV off.
xrla   VWIN_LO  gla  VSS  rppd      w=0.5u   l=19u                     ; 10 kohm, tau 22 ns
xrfa   FB       gfa  VSS  rppd      w=0.5u   l=19u
xrfb   FB       gfb  VSS  rppd      w=0.5u   l=19u
xrhb   VWIN_HI  ghb  VSS  rppd      w=0.5u   l=19u
xcla   gla      VSS  cap_cmim       w=36.5u  l=36.5u                   ; 2 pF, 30 fC kick to 15 mV
xcfa   gfa      VSS  cap_cmim       w=36.5u  l=36.5u
xcfb   gfb      VSS  cap_cmim       w=36.5u  l=36.5u
xchb   ghb      VSS  cap_cmim       w=36.5u  l=36.5u

*---- Comparator LO (oa1 high when FB > VWIN_LO) -------------------------------
xta    ta    ckb   VIN   VIN  sg13_lv_pmos  w=16u  l=0.13u  ng=8    ; headroom at ss_cold
xa1    da1   gla   ta    ta   sg13_lv_pmos  w=32u  l=0.4u   ng=16   ; 0.87 mV, fast at ss_cold
xa2    da2   gfa   ta    ta   sg13_lv_pmos  w=32u  l=0.4u   ng=16
xa3    oa1   oa2   da1   VIN  sg13_lv_pmos  w=12u  l=0.5u   ng=6    ; 1.27 mV before pair gain
xa4    oa2   oa1   da2   VIN  sg13_lv_pmos  w=12u  l=0.5u   ng=6
xa5    oa1   oa2   VSS   VSS  sg13_lv_nmos  w=8u   l=1u     ng=4    ; main offset term, 8 um2
xa6    oa2   oa1   VSS   VSS  sg13_lv_nmos  w=8u   l=1u     ng=4
xa7    da1   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1    ; reset in < 1 ns
xa8    da2   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xa9    oa1   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xa10   oa2   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
Cw_oa1 oa1   VSS  2f                                                   ; 15 um of M1, matched
Cw_oa2 oa2   VSS  2f

*---- Comparator HI (ob1 high when FB < VWIN_HI) -------------------------------
xtb    tb    ckb   VIN   VIN  sg13_lv_pmos  w=16u  l=0.13u  ng=8
xb1    db1   gfb   tb    tb   sg13_lv_pmos  w=32u  l=0.4u   ng=16
xb2    db2   ghb   tb    tb   sg13_lv_pmos  w=32u  l=0.4u   ng=16
xb3    ob1   ob2   db1   VIN  sg13_lv_pmos  w=12u  l=0.5u   ng=6
xb4    ob2   ob1   db2   VIN  sg13_lv_pmos  w=12u  l=0.5u   ng=6
xb5    ob1   ob2   VSS   VSS  sg13_lv_nmos  w=8u   l=1u     ng=4
xb6    ob2   ob1   VSS   VSS  sg13_lv_nmos  w=8u   l=1u     ng=4
xb7    db1   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xb8    db2   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xb9    ob1   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xb10   ob2   ckb   VSS   VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
Cw_ob1 ob1   VSS  2f
Cw_ob2 ob2   VSS  2f

*---- Output inverters ---------------------------------------------------------
* The latches hang off inverters, which sit at VIN in every reset, so that the
* StrongARM outputs see one load whatever the latch holds. Wired straight to a
* NOR latch, the held verdict moved the trip point by 0.2 mV.
xia1n  sa    oa1   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; VM above the common rise
xia1p  sa    oa1   VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xia2n  ra    oa2   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xia2p  ra    oa2   VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xib1n  sb    ob1   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xib1p  sb    ob1   VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xib2n  rb    ob2   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xib2p  rb    ob2   VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1

*---- NAND SR latches ----------------------------------------------------------
* Set and reset are active low: sa low sets qa, ra low clears it, both high hold.
xla1p  qa    sa    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xla2p  qa    qab   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xla1n  qa    sa    la1   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xla2n  la1   qab   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xla3p  qab   ra    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xla4p  qab   qa    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xla3n  qab   ra    la2   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xla4n  la2   qa    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xlb1p  qb    sb    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xlb2p  qb    qbb   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xlb1n  qb    sb    lb1   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xlb2n  lb1   qbb   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xlb3p  qbb   rb    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xlb4p  qbb   qb    VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xlb3n  qbb   rb    lb2   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xlb4n  lb2   qb    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

*---- Output buffers -----------------------------------------------------------
xoan   ABOVE_LO  qab  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; one D input and wire
xoap   ABOVE_LO  qab  VIN  VIN  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xobn   BELOW_HI  qbb  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xobp   BELOW_HI  qbb  VIN  VIN  sg13_lv_pmos  w=2u  l=0.13u  ng=1

*---- Supply decoupling --------------------------------------------------------
* Without it one mismatch sample stopped on 'timestep too small' at VIN. A MIM
* here only moved the stop to another sample.
xcvin  VSS   VIN   VSS   VSS  sg13_lv_nmos  w=10u  l=8u  ng=1       ; ~1 pF of gate

.ends cr_tcmp
