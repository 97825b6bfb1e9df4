* cr_top: the regulator (level). The converter and the LDO in parallel on VOUT; the test
* comparator senses FB; the decap sits under and beside the flying-capacitor array.
* FB is the Kelvin sense of VOUT at the load: benches tie it there, or break the loop there.
.subckt cr_top VIN VSS VOUT FB VREF CLK CONV_EN EN0 EN1 EN2 EN3 SRC_EN SNK_EN CLK_CMP VWIN_LO VWIN_HI
+ ABOVE_LO BELOW_HI
* four-phase 2:1 switched-capacitor converter
xconv VIN VSS VOUT CLK CONV_EN EN0 EN1 EN2 EN3 cr_conv
* bias for the OTA tail, the inverters and R_z
xbias VIN VSS VBP VBZ cr_bias
* push-pull LDO: OTA, skewed inverters, pass devices
xldo VIN VSS VOUT FB VREF VBP VBZ SRC_EN SNK_EN cr_ldo_core
* production-test window comparators on FB
xtcmp VIN VSS FB VWIN_LO VWIN_HI CLK_CMP ABOVE_LO BELOW_HI cr_tcmp
* MOS decap (~4.8 nF) under and beside the MIM array
xdec VOUT VSS cr_decap
* estimated wire loads of the long top-level nets
* FB: Kelvin line from the load point to the OTA and both comparators, ~600 um of Metal3 at ~0.08 fF/um
Cw_fb FB VSS 50f
* VREF: ~300 um from the pin to the OTA input
Cw_vref VREF VSS 25f
* VBP, VBZ: ~200 um each from the bias cell across the LDO core; VBP, a gate bias of PMOS sources
* referenced to VIN, runs over a VIN shield, so its wire load is to VIN
Cw_vbp VBP VIN 16f
Cw_vbz VBZ VSS 16f
* window levels: ~250 um each to the comparators
Cw_vwin_lo VWIN_LO VSS 20f
Cw_vwin_hi VWIN_HI VSS 20f
.ends cr_top
