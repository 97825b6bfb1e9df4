*-------------------------------------------------------------------------------
* cr_conv.sp    Four-phase interleaved 2:1 switched-capacitor converter
*-------------------------------------------------------------------------------
.subckt cr_conv VIN VSS VOUT CLK CONV_EN EN0 EN1 EN2 EN3

*---- Four phases from CLK ------------------------------------------------------
xj   VIN  VSS  CLK   CONV_EN  q0    q90    q180  q270   cr_johnson  ; 12.5 MHz, 90 deg apart

*---- Non-overlap and drivers ---------------------------------------------------
xn0  VIN  VSS  q0    EN0      p1_0  p1b_0  p2_0  p2b_0  cr_nov
xn1  VIN  VSS  q90   EN1      p1_1  p1b_1  p2_1  p2b_1  cr_nov
xn2  VIN  VSS  q180  EN2      p1_2  p1b_2  p2_2  p2b_2  cr_nov
xn3  VIN  VSS  q270  EN3      p1_3  p1b_3  p2_3  p2b_3  cr_nov

*---- Cells, 100 pF each --------------------------------------------------------
xs0  VIN  VSS  VOUT  p1_0  p1b_0  p2_0  p2b_0  cr_sc_cell
xs1  VIN  VSS  VOUT  p1_1  p1b_1  p2_1  p2b_1  cr_sc_cell
xs2  VIN  VSS  VOUT  p1_2  p1b_2  p2_2  p2b_2  cr_sc_cell
xs3  VIN  VSS  VOUT  p1_3  p1b_3  p2_3  p2b_3  cr_sc_cell

*---- Phase wires ---------------------------------------------------------------
Cw_q0    q0    VSS  60f  ; ~300 um Metal2, 0.2 fF/um
Cw_q90   q90   VSS  60f
Cw_q180  q180  VSS  60f
Cw_q270  q270  VSS  60f

.ends cr_conv
