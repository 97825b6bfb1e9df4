* cr_ldo_core -- resistorless push-pull LDO core of cumreg: error OTA, skewed inverter pair, pass devices.
* Ports: VIN VSS VOUT FB VREF VBP VBZ SRC_EN SNK_EN
*   FB: Kelvin sense of VOUT (tied to VOUT at the load by the bench; the loop benches break it there).
*   VREF: 0.55 V reference. VBP, VBZ: from cr_bias.
*   SRC_EN (active-high): low holds GP = VIN, source device MP off.
*   SNK_EN (active-high): low holds GN = VSS, sink device MN off.
* Inner nets (probe as xNAME.EA etc.): EA = OTA output, GP = gate of MP, GN = gate of MN.
* Loop: T(s) = gm1 (R_z + 1/sC_c) G_eff / (s C_node), G_eff = N gm_in of the active inverter.
.subckt cr_ldo_core VIN VSS VOUT FB VREF VBP VBZ SRC_EN SNK_EN
xota VIN VSS VREF FB VBP VBZ EA cr_ota
xinv VIN VSS EA VBP SRC_EN SNK_EN GP GN cr_skinv
xpass VIN VSS VOUT GP GN cr_pass
* Estimated wire loads (core <= 100 um x 100 um).
Cw_EA EA VSS 5f
* Cw_GP: ~40 um of M2 from INV_P to the MP finger array.
Cw_GP GP VSS 6f
* Cw_GN: ~40 um of M2 from INV_N to the MN finger array.
Cw_GN GN VSS 6f
.ends cr_ldo_core
