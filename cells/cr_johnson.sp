*-------------------------------------------------------------------------------
* cr_johnson.sp    Clock gate and two-bit Johnson counter
*-------------------------------------------------------------------------------
.subckt cr_johnson VIN VSS CLK EN Q0 Q90 Q180 Q270

*---- Clock input and enable latch ----------------------------------------------
* EN is latched while CLK is low, so that the gated clock has no runt pulse and the reset
* is released half a clock before its first edge.
xi1   ckn   CLK   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; ckn, toggles while stopped
xi2   ckn   CLK   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xl1   len   ckn   EN    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; latch input, open while CLK low
xl2   len   CLK   EN    VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xl3   enlb  len   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; enlb, counter reset
xl4   enlb  len   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xl5   enl   enlb  VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; enl
xl6   enl   enlb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xl7   len   CLK   enl   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; latch feedback, CLK high
xl8   len   ckn   enl   VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

*---- Gated clock ---------------------------------------------------------------
xg1   gckb  CLK   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; gckb = NAND(CLK, enl)
xg2   gckb  enl   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xg3   gckb  CLK   gn    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xg4   gn    enl   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xg5   gck   gckb  VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; gck, both flip-flops
xg6   gck   gckb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

*---- Flip-flop 0, D = f1qb -----------------------------------------------------
* master
xm01  a0    gckb  f1qb  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; input TG, open while gck low
xm02  a0    gck   f1qb  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm03  m0p   a0    VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; NOR(a0, enlb)
xm04  b0    enlb  m0p   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm05  b0    a0    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm06  b0    enlb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm07  ab0   b0    VIN   VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ; keeper, weaker than input TG
xm08  ab0   b0    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xm09  a0    gck   ab0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xm10  a0    gckb  ab0   VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
* slave
xs01  c0    gck   b0    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; input TG, open while gck high
xs02  c0    gckb  b0    VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xs03  s0p   c0    VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; f0q = NOR(c0, enlb)
xs04  f0q   enlb  s0p   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xs05  f0q   c0    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs06  f0q   enlb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs07  f0qb  f0q   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; f0qb
xs08  f0qb  f0q   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs09  c0    gckb  f0qb  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; keeper
xs10  c0    gck   f0qb  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

*---- Flip-flop 1, D = f0q ------------------------------------------------------
* master
xm11  a1    gckb  f0q   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; as flip-flop 0
xm12  a1    gck   f0q   VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm13  m1p   a1    VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm14  b1    enlb  m1p   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm15  b1    a1    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm16  b1    enlb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm17  ab1   b1    VIN   VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm18  ab1   b1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xm19  a1    gck   ab1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xm20  a1    gckb  ab1   VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
* slave
xs11  c1    gck   b1    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs12  c1    gckb  b1    VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xs13  s1p   c1    VIN   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; f1q = NOR(c1, enlb)
xs14  f1q   enlb  s1p   VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xs15  f1q   c1    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs16  f1q   enlb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs17  f1qb  f1q   VIN   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; f1qb
xs18  f1qb  f1q   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xs19  c1    gckb  f1qb  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xs20  c1    gck   f1qb  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

*---- Outputs, all low while stopped --------------------------------------------
xo01  o0p   f0qb  VIN   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ; Q0, drives 60 fF phase wire
xo02  Q0    enlb  o0p   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xo03  Q0    f0qb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo04  Q0    enlb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo11  o1p   f0q   VIN   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ; Q180
xo12  Q180  enlb  o1p   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xo13  Q180  f0q   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo14  Q180  enlb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo21  o2p   f1qb  VIN   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ; Q90
xo22  Q90   enlb  o2p   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xo23  Q90   f1qb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo24  Q90   enlb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo31  o3p   f1q   VIN   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ; Q270
xo32  Q270  enlb  o3p   VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xo33  Q270  f1q   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xo34  Q270  enlb  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends cr_johnson
