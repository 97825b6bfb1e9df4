*-------------------------------------------------------------------------------
* cr_skinv.sp    Skewed-threshold inverter pair driving the pass devices
*-------------------------------------------------------------------------------
* Both stages are current-starved: an NMOS input against a PMOS source from VBP, so each threshold
* follows VTN as the OTA's rest level does. Each output is diode-loaded by a copy of its pass device,
* which mirrors the stage's surplus current.
.subckt cr_skinv VIN VSS EA VBP SRC_EN SNK_EN GP GN

*---- INV_P: NAND(EA, SRC_EN) -> GP ---------------------------------------------
xPPS  GP      VBP      VIN  VIN  sg13_lv_pmos  w=36u   l=1u     ng=9   ; I_P 16 uA tt
xPPD  GP      GP       VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   ; MP copy, 1:120
xPPE  GP      SRC_EN   VIN  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   ; off: GP to VIN
xNPA  GP      EA       NP   VSS  sg13_lv_nmos  w=1.4u  l=1u     ng=1   ; VM_P above EA rest
xNPE  NP      SRC_EN   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1

*---- INV_N: NOR(EA, SNK_ENB) -> GN ---------------------------------------------
xPNE  NQ      SNK_ENB  VIN  VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xPNS  GN      VBP      NQ   VIN  sg13_lv_pmos  w=88u   l=1u     ng=22  ; I_N 40 uA tt
xNND  GN      GN       VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; MN copy, 1:90
xNNA  GN      EA       VSS  VSS  sg13_lv_nmos  w=4u    l=0.5u   ng=1   ; VM_N below EA rest
xNNE  GN      SNK_ENB  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   ; off: GN to VSS

*---- SNK_ENB -------------------------------------------------------------------
xPI   SNK_ENB SNK_EN   VIN  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
xNI   SNK_ENB SNK_EN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

.ends cr_skinv
