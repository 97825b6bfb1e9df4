*-------------------------------------------------------------------------------
* cr_top.sp    Regulator level, converter and LDO on VOUT
*-------------------------------------------------------------------------------
.subckt cr_top VIN VSS VOUT FB VREF CLK CONV_EN EN0 EN1 EN2 EN3 SRC_EN SNK_EN CLK_CMP
+ VWIN_LO VWIN_HI ABOVE_LO BELOW_HI

*---- Blocks --------------------------------------------------------------------
xconv  VIN    VSS    VOUT  CLK  CONV_EN  EN0  EN1  EN2  EN3        cr_conv
xbias  VIN    VSS    VBP                                          cr_bias
xldo   VIN    VSS    VINP  VSSP  VOUT  FB  VREF  VBP  SRC_EN  SNK_EN  cr_ldo_core
xtcmp  VIN    VSS    FB    VWIN_LO  VWIN_HI  CLK_CMP  ABOVE_LO  BELOW_HI  cr_tcmp
xdec   VOUT   VSS                                                 cr_decap

*---- Pass-device straps --------------------------------------------------------
* The source and sink carry up to 2.5 mA on their own straps, away from the core's quiet
* supply. Benches read the pass currents across them, since the core is simulated as its
* extracted netlist, whose devices cannot be probed.
Rw_vinp  VIN   VINP  0.5                                ; 25 squares of Metal5 from the rail
Rw_vssp  VSSP  VSS   0.5                                ; the same to the ground rail

*---- Wire loads ----------------------------------------------------------------
Cw_fb      FB       VSS  50f                            ; 600 um Kelvin line, Metal3
Cw_vref    VREF     VSS  25f                            ; 300 um to the OTA
Cw_vbp     VBP      VIN  16f                            ; 200 um over a VIN shield
Cw_vwin_lo VWIN_LO  VSS  20f                            ; 250 um to the comparator
Cw_vwin_hi VWIN_HI  VSS  20f
.ends cr_top
