*-------------------------------------------------------------------------------
* cr_ldo_core.sp    Push-pull LDO core, OTA, inverter pair, pass devices
*-------------------------------------------------------------------------------
.subckt cr_ldo_core VIN VSS VINP VSSP VOUT FB VREF VBP SRC_EN SNK_EN
xota   VIN  VSS  VREF  FB    VBP   EA                   cr_ota
xinv   VIN  VSS  EA    VBP   SRC_EN  SNK_EN  GP  GN     cr_skinv
xpass  VIN  VSS  VINP  VSSP  VOUT  GP  GN               cr_pass
.ends cr_ldo_core
