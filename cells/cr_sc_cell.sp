*-------------------------------------------------------------------------------
* cr_sc_cell.sp    Series-parallel 2:1 switched-capacitor cell
*-------------------------------------------------------------------------------
.subckt cr_sc_cell VIN VSS VOUT P1 P1B P2 P2B

*---- Phase 1 switches ----------------------------------------------------------
xs1   TOP  P1B  VIN   VIN  sg13_lv_pmos  w=60u   l=0.13u  ng=12  ; 32 ohm tt, 5 um fingers
xs2n  BOT  P1   VOUT  VSS  sg13_lv_nmos  w=312u  l=0.13u  ng=52  ; 48 ohm ss_cold, binding case
xs2p  BOT  P1B  VOUT  VIN  sg13_lv_pmos  w=48u   l=0.13u  ng=8   ; helps at low VIN, 1/6 charge

*---- Phase 2 switches ----------------------------------------------------------
xs3n  TOP  P2   VOUT  VSS  sg13_lv_nmos  w=312u  l=0.13u  ng=52  ; as xs2n, TOP at VOUT
xs3p  TOP  P2B  VOUT  VIN  sg13_lv_pmos  w=48u   l=0.13u  ng=8
xs4   BOT  P2   VSS   VSS  sg13_lv_nmos  w=24u   l=0.13u  ng=4   ; 29 ohm tt and ss_cold

*---- Flying capacitor ----------------------------------------------------------
xc0  TOP  BOT  cap_cmim  w=81.65u  l=81.65u  ; 10 pF unit, R_SSL 50 ohm
xc1  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc2  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc3  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc4  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc5  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc6  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc7  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc8  TOP  BOT  cap_cmim  w=81.65u  l=81.65u
xc9  TOP  BOT  cap_cmim  w=81.65u  l=81.65u

*---- Plate parasitics ----------------------------------------------------------
* Hand estimates, because the kit's cap_cmim carries no plate parasitics.
Cw_bot  BOT  VSS  3p  ; bottom plate, ~3 % of Cfly
Cw_top  TOP  VSS  1p  ; top plate, ~1 % of Cfly

.ends cr_sc_cell
