*-------------------------------------------------------------------------------
* cr_bias.sp    Self-biased beta multiplier with start-up
*-------------------------------------------------------------------------------
.subckt cr_bias VIN VSS VBP

*---- PMOS mirror ---------------------------------------------------------------
xMP1   VBP  VBP  VIN  VIN  sg13_lv_pmos  w=4u  l=2u  ng=1   ; unit source, 1 uA tt
xMP2   VBN  VBP  VIN  VIN  sg13_lv_pmos  w=4u  l=2u  ng=1

*---- NMOS pair, K = 4 ----------------------------------------------------------
xMN1   VBN  VBN  VSS  VSS  sg13_lv_nmos  w=2u  l=2u  ng=1   ; weak inversion, gm/ID 18
xMN2a  VBP  VBN  NS   VSS  sg13_lv_nmos  w=2u  l=2u  ng=1
xMN2b  VBP  VBN  NS   VSS  sg13_lv_nmos  w=2u  l=2u  ng=1
xMN2c  VBP  VBN  NS   VSS  sg13_lv_nmos  w=2u  l=2u  ng=1
xMN2d  VBP  VBN  NS   VSS  sg13_lv_nmos  w=2u  l=2u  ng=1
xR     NS   VSS  VSS  rppd  w=0.5u  l=135u               ; 70 kohm, I = n UT ln4 / R

*---- Start-up ------------------------------------------------------------------
* Cst pulls X up with the VIN ramp while the loop sits at zero current; once VBN rises MS2
* holds X at VSS, so the branch draws only leakage after start.
xCst   VIN  X    cap_cmim  w=10u  l=10u                     ; 150 fF against ~2 fF on X
xMS1   VBP  X    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1
xMS2   X    VBN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1

.ends cr_bias
