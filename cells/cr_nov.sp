*-------------------------------------------------------------------------------
* cr_nov.sp    Non-overlap generator and switch drivers
*-------------------------------------------------------------------------------
.subckt cr_nov VIN VSS PH EN P1 P1B P2 P2B

*---- Phase request -------------------------------------------------------------
xa1   ab   PH   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; NAND(PH, EN), one input load
xa2   ab   EN   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xa3   ab   PH   na   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xa4   na   EN   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xb1   a    ab   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; inverse, logic only
xb2   a    ab   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

*---- Break-before-make NOR pair ------------------------------------------------
* Each NOR takes its feedback from the other phase's final output (P1, P2), so that a phase
* starts only once the other's main gate has fallen through the NOR threshold (~VIN/2).
xc1   c1m  ab   VIN  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; NOR(ab, P2), series PMOS doubled
xc2   n1   P2   c1m  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xc3   n1   ab   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xc4   n1   P2   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xd1   d1m  a    VIN  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ; NOR(a, P1)
xd2   n2   P1   d1m  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xd3   n2   a    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xd4   n2   P1   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

*---- Phase 1 chain -------------------------------------------------------------
xe1   m11  n1   VIN  VIN  sg13_lv_pmos  w=1u    l=0.6u   ng=1  ; delay, long L sets dead time
xe2   m11  n1   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.6u   ng=1
xe3   m12  m11  VIN  VIN  sg13_lv_pmos  w=2u    l=0.3u   ng=1  ; delay, drives P1B and P1
xe4   m12  m11  VSS  VSS  sg13_lv_nmos  w=1u    l=0.3u   ng=1
xe5   P1B  m12  VIN  VIN  sg13_lv_pmos  w=6u    l=0.13u  ng=2  ; 0.12 pF, ~0.15 ns edge tt
xe6   P1B  m12  VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u  ng=1
xe7   m13  m12  VIN  VIN  sg13_lv_pmos  w=3u    l=0.13u  ng=1  ; pre-driver, taper ~4
xe8   m13  m12  VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xe9   P1   m13  VIN  VIN  sg13_lv_pmos  w=12u   l=0.13u  ng=4  ; 0.31 pF, edge < 0.5 ns ss_cold
xe10  P1   m13  VSS  VSS  sg13_lv_nmos  w=6u    l=0.13u  ng=2

*---- Phase 2 chain -------------------------------------------------------------
xf1   m21  n2   VIN  VIN  sg13_lv_pmos  w=1u    l=0.6u   ng=1  ; delay, as phase 1
xf2   m21  n2   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.6u   ng=1
xf3   m22  m21  VIN  VIN  sg13_lv_pmos  w=2u    l=0.3u   ng=1
xf4   m22  m21  VSS  VSS  sg13_lv_nmos  w=1u    l=0.3u   ng=1
xf5   P2B  m22  VIN  VIN  sg13_lv_pmos  w=3u    l=0.13u  ng=1  ; 0.05 pF only
xf6   P2B  m22  VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xf7   m23  m22  VIN  VIN  sg13_lv_pmos  w=3u    l=0.13u  ng=1
xf8   m23  m22  VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xf9   P2   m23  VIN  VIN  sg13_lv_pmos  w=12u   l=0.13u  ng=4  ; 0.34 pF, as P1
xf10  P2   m23  VSS  VSS  sg13_lv_nmos  w=6u    l=0.13u  ng=2

.ends cr_nov
