* cr_conv -- four-phase interleaved 2:1 converter of cumreg (level: instances and wire loads only)
*
* CLK 50 MHz -> xj (clock gate on CONV_EN + Johnson counter) -> Q0/Q90/Q180/Q270, 12.5 MHz, 90 deg apart
* -> xn0..xn3 (non-overlap and drivers; ENk low parks cell k) -> xs0..xs3 (2:1 cells, 100 pF each).
* Cells 0/2 and 1/3 run in antiphase, so VOUT sees a charge transfer every 20 ns.
* CONV_EN low: counter in reset, its clock gated off, all four cells parked (Cfly across VOUT).
* EN0..EN3: per-cell enables for later phase gating, tied high in use.

.subckt cr_conv VIN VSS VOUT CLK CONV_EN EN0 EN1 EN2 EN3

xj  VIN VSS CLK CONV_EN q0 q90 q180 q270 cr_johnson

xn0 VIN VSS q0   EN0 p1_0 p1b_0 p2_0 p2b_0 cr_nov
xn1 VIN VSS q90  EN1 p1_1 p1b_1 p2_1 p2b_1 cr_nov
xn2 VIN VSS q180 EN2 p1_2 p1b_2 p2_2 p2b_2 cr_nov
xn3 VIN VSS q270 EN3 p1_3 p1b_3 p2_3 p2b_3 cr_nov

xs0 VIN VSS VOUT p1_0 p1b_0 p2_0 p2b_0 cr_sc_cell
xs1 VIN VSS VOUT p1_1 p1b_1 p2_1 p2b_1 cr_sc_cell
xs2 VIN VSS VOUT p1_2 p1b_2 p2_2 p2b_2 cr_sc_cell
xs3 VIN VSS VOUT p1_3 p1b_3 p2_3 p2b_3 cr_sc_cell

* Phase wires: the counter sits at the centre of the 2 x 2 array of 100 pF cells (each ~260 um square);
* each phase runs ~300 um of Metal2 to its cell's cr_nov, ~0.2 fF/um with neighbours -> 60 fF.
Cw_q0   q0   VSS 60f
Cw_q90  q90  VSS 60f
Cw_q180 q180 VSS 60f
Cw_q270 q270 VSS 60f

.ends cr_conv
