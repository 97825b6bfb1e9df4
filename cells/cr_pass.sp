*-------------------------------------------------------------------------------
* cr_pass.sp    Push-pull pass devices, PMOS source and NMOS sink
*-------------------------------------------------------------------------------
* Each device's source has its own pin (VINP, VSSP), strapped apart from the core's supply.
.subckt cr_pass VIN VSS VINP VSSP VOUT GP GN
xMP  VOUT  GP  VINP  VIN  sg13_lv_pmos  w=60u  l=0.13u  ng=12  ; 2 mA at ss, 85 C, 1.08 V
xMN  VOUT  GN  VSSP  VSS  sg13_lv_nmos  w=90u  l=0.13u  ng=18  ; 2 mA at ss_cold, mismatch
.ends cr_pass
