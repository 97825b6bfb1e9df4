*-------------------------------------------------------------------------------
* cr_ota.sp    Five-transistor error amplifier, R_z-C_c compensated
*-------------------------------------------------------------------------------
.subckt cr_ota VIN VSS VREF FB VBP EA

*---- Tail and input pair -------------------------------------------------------
xMT   TAIL  VBP   VIN   VIN  sg13_lv_pmos  w=40u   l=2u    ng=10  ; 10 bias units, 10 uA tt
xM1   NM    VREF  TAIL  VIN  sg13_lv_pmos  w=40u   l=1u    ng=4   ; gm/ID 23, headroom at 1.08 V
xM2   EA    FB    TAIL  VIN  sg13_lv_pmos  w=40u   l=1u    ng=4

*---- Mirror load ---------------------------------------------------------------
xM3   NM    NM    VSS   VSS  sg13_lv_nmos  w=1u    l=2u    ng=1   ; 0.2 V overdrive, gm/gds 40
xM4   EA    NM    VSS   VSS  sg13_lv_nmos  w=1u    l=2u    ng=1

*---- Compensation --------------------------------------------------------------
* R_z is rppd like the bias resistor, so k = gm1 R_z is a resistor ratio and stays linear
* over the whole EA swing. Six equal segments in series, for the layout.
xCc   EA    Z     cap_cmim   w=58u   l=58u                         ; 5.05 pF, zero 0.32 MHz
xRz1  Z     Z1    VSS  rppd  w=0.5u  l=32u                         ; R_z 100 kohm, k ~ 10
xRz2  Z1    Z2    VSS  rppd  w=0.5u  l=32u
xRz3  Z2    Z3    VSS  rppd  w=0.5u  l=32u
xRz4  Z3    Z4    VSS  rppd  w=0.5u  l=32u
xRz5  Z4    Z5    VSS  rppd  w=0.5u  l=32u
xRz6  Z5    VSS   VSS  rppd  w=0.5u  l=32u

.ends cr_ota
