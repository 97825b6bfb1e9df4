* cr_sc_cell -- one 2:1 series-parallel switched-capacitor cell of cumreg
*
* phi1 (P1 high, P1B low): S1 connects VIN-TOP, S2 connects BOT-VOUT  -> Cfly charges to VIN-VOUT
* phi2 (P2 high, P2B low): S3 connects TOP-VOUT, S4 connects BOT-VSS  -> Cfly discharges into VOUT
* Parked (P1 low, P2 high): Cfly sits across VOUT, no DC path.
* Per phase the series path is ~50 ohm (tt): tau = 50 ohm * 100 pF = 5 ns against a 40 ns half period, so
* the cell stays in the slow-switching limit (Rout = R_SSL * coth(Th/2tau), within 0.1 % of R_SSL at tt,
* ~3 % at ss -20 C 1.2 V). blk_conv: Rout 49.2 ohm tt, 54.1 ohm ss_cold (1.08 V), 55.3 ohm ff_hot (cap 0.9x).
* Switches are sized to the R_sw budget (<= 35 ohm tt, <= 50 ohm ss_cold, VIN 1.2 V) and no larger:
* gate charge is the converter's main loss after the plates.
* On-resistance figures below are W * R_on in kohm*um from a 10 mV DC sweep at VIN 1.2 V, L = 0.13 um
* (tt 27 C / ss -20 C): PMOS source at VIN 1.92 / 2.12; NMOS source at VSS 0.70 / 0.70;
* NMOS of a TG at 0.55 V, bulk VSS 6.58 / 15.1; PMOS of a TG at 0.55 V, well VIN 35.0 / 311.
* Gate charge (0 -> 1.2 V) is about 1.0 fF/um for the TG devices and 1.3 fF/um for S1/S4.
* The tt TG and S4 figures are the rows vs = 0.55 and vs = 0.0 of switch_tt.csv. switch_ss_cold.csv is at
* 1.08 V, where the TG at 0.55 V is near threshold (NMOS 283, TG 118 kohm*um): at the bottom of the input the
* converter's VIN/2 is below 0.55 V anyway and the source device carries the load.

.subckt cr_sc_cell VIN VSS VOUT P1 P1B P2 P2B

* S1, PMOS VIN-TOP, gate P1B. Full 1.2 V drive: 1.92 kohm*um / 60 um = 32 ohm tt (35 ohm ss_cold);
* ng=12 gives 5 um fingers.
xs1   TOP  P1B VIN  VIN sg13_lv_pmos w=60u  l=0.13u ng=12

* S2, transmission gate BOT-VOUT. Only VIN-VOUT = 0.65 V of drive on the NMOS and body effect at 0.55 V:
* NMOS 15.1 kohm*um / 312 um = 48 ohm at ss_cold (21 ohm tt), the binding case of the R_sw budget;
* ng=52 gives 6 um fingers. The PMOS (VSG 0.55 V, well at VIN) is near threshold at 1.2 V
* (35 kohm*um tt) and only matters at low VIN, where it is as strong as the NMOS per um
* (1.08 V tt: 28 vs 33 kohm*um); 48 um keeps it at 1/6 of the NMOS gate charge.
xs2n  BOT  P1  VOUT VSS sg13_lv_nmos w=312u l=0.13u ng=52
xs2p  BOT  P1B VOUT VIN sg13_lv_pmos w=48u  l=0.13u ng=8

* S3, transmission gate TOP-VOUT: same drive and same sizes as S2 (TOP sits at VOUT in phi2).
xs3n  TOP  P2  VOUT VSS sg13_lv_nmos w=312u l=0.13u ng=52
xs3p  TOP  P2B VOUT VIN sg13_lv_pmos w=48u  l=0.13u ng=8

* S4, NMOS BOT-VSS, gate P2. Full drive: 0.70 kohm*um / 24 um = 29 ohm tt and ss_cold; ng=4, 6 um fingers.
xs4   BOT  P2  VSS  VSS sg13_lv_nmos w=24u  l=0.13u ng=4

* Cfly = 100 pF of MIM as ten separate 10 pF units (81.65 um square, 6667 um2 * 1.5 fF/um2), top plate on TOP.
* R_SSL = 1/(4*N*Cfly*fsw) = 50 ohm with N = 4 cells at 12.5 MHz.
xc0   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc1   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc2   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc3   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc4   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc5   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc6   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc7   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc8   TOP  BOT  cap_cmim w=81.65u l=81.65u
xc9   TOP  BOT  cap_cmim w=81.65u l=81.65u

* Plate parasitics (kit-free estimates, the kit's cap_cmim carries none):
* the MIM bottom plate's capacitance to substrate plus its wiring to S2/S4, ~3 % of Cfly, on BOT;
* the top plate's capacitance to substrate plus its wiring to S1/S3, ~1 % of Cfly, on TOP.
Cw_bot BOT VSS 3p
Cw_top TOP VSS 1p

.ends cr_sc_cell
