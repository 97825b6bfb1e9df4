* cr_bias -- self-biased beta multiplier for the cumreg LDO core.
* Ports: VIN VSS VBP VBZ
*   VBP: gate of the PMOS current sources, referenced to VIN. Unit source: sg13_lv_pmos W=4u L=2u
*        (source and bulk at VIN) carries I_unit = 1.0 uA at tt (0.67 ss_cold, 1.46 ff_hot: PTAT over R).
*        Users: OTA tail 10 units, INV_N pull-up 10 units, INV_P pull-up 9 units at L = 1u (16 uA tt).
*   VBZ: gate of the triode R_z in cr_ota, from a replica diode (same L as R_z) fed by one unit source,
*        so 1/R_z tracks the bias current and k = gm1 R_z stays within 6.4-8.3 over the corners.
* Total from VIN: 3 x I_unit = 3.0 uA tt, 4.4 uA ff_hot (two multiplier branches + replica); the
* start-up branch draws only leakage once started.
.subckt cr_bias VIN VSS VBP VBZ
* ---- PMOS mirror (1:1). 1 uA in W=4u L=2u is 0.25 uA/um, gmid_pmos_tt.csv L=2u -> VSG ~0.43 V,
*      gm/ID = 15; L = 2u for output resistance and matching to the unit sources.
xMP1 VBP VBP VIN VIN sg13_lv_pmos w=4u l=2u ng=1
xMP2 VBN VBP VIN VIN sg13_lv_pmos w=4u l=2u ng=1
* ---- NMOS pair, K = 4: MN1 one unit (diode), MN2 four separate unit instances with R in the source.
*      1 uA in W=2u L=2u is 0.5 uA/um, gmid_nmos_tt.csv L=2u -> gm/ID = 18 (weak inversion), so
*      I = n UT ln4 / R.
xMN1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xMN2a VBP VBN NS VSS sg13_lv_nmos w=2u l=2u ng=1
xMN2b VBP VBN NS VSS sg13_lv_nmos w=2u l=2u ng=1
xMN2c VBP VBN NS VSS sg13_lv_nmos w=2u l=2u ng=1
xMN2d VBP VBN NS VSS sg13_lv_nmos w=2u l=2u ng=1
* R: rppd w=0.5u l=135u (~270 squares, ~70 kohm): I_unit = 1.0 uA at tt (simulated, blk_bias).
xR NS VSS VSS rppd w=0.5u l=135u
* ---- R_z replica: one unit source into a diode NMOS of R_z's L (W/L = 0.5u/6u), ~0.15 V above threshold
*      at 1 uA (VBZ = 0.47 V tt). R_z, gated by VBZ with its source at VSS, then has
*      g = mu Cox (W/L) Vov, proportional to the replica's own gm: R_z (W=0.9u) = 69 kohm at tt.
xMP3 VBZ VBP VIN VIN sg13_lv_pmos w=4u l=2u ng=1
xMNZ VBZ VBZ VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1
* ---- Start-up, no static current: while the multiplier sits at zero current, VBN = 0 keeps MS2 off
*      and Cst pulls X up with the VIN ramp; MS1 then pulls VBP down and current flows. Once VBN rises,
*      MS2 discharges X to VSS and MS1 is off for good (leakage only). Cst 150 fF against ~2 fF on X.
*      Without MS1 the multiplier stays at zero current at tt and ss_cold (simulated).
xCst VIN X cap_cmim w=10u l=10u
xMS1 VBP X VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xMS2 X VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends cr_bias
