* cr_ota -- 5T error OTA of the cumreg LDO with its series R_z-C_c compensation.
* Ports: VIN VSS VREF FB VBP VBZ EA
*   FB drives the output-side input device: EA rises when FB falls (EA = A0 (VREF - FB) + EA_rest).
*   VBP (cr_bias) sets the tail; VBZ gates the triode R_z.
*   EA is loaded by C_c in series with R_z to VSS: no DC path, zero at 1/(2 pi R_z C_c).
* Simulated (tt / ss_cold / ff_hot): A0 = 37.2 / 37.9 / 36.3 dB, EA_rest = 0.47 / 0.48 / 0.49 V,
*   gm1 = 107 / 86 / 126 uS, R_z = 69 / 75 / 66 kohm -> k = gm1 R_z = 7.4 / 6.4 / 8.3;
*   zero at 0.45 / 0.38 / 0.53 MHz (corner MIM).
.subckt cr_ota VIN VSS VREF FB VBP VBZ EA
* Tail: 10 unit sources of cr_bias (unit W=4u L=2u, 1 uA) as 10 fingers: 10 uA tt (6.7 ss_cold, 14.6 ff_hot).
xMT TAIL VBP VIN VIN sg13_lv_pmos w=40u l=2u ng=10
* Input pair: 5 uA in W=40u L=1u is 0.125 uA/um, gmid_pmos_tt.csv L=1u -> gm/ID = 23 (>= 18), so
*   VREF + VSG leaves the tail 0.09 V at 1.08 V, ss_cold (TAIL = 0.99 V, simulated). Bulk at VIN, not
*   at TAIL: the body effect lifts TAIL (EA's ceiling) at high VIN and hot, where INV_P needs EA up to
*   0.71 V for 2 mA (R6: A0 >= 32 dB there); bulk at TAIL gave 27 dB instead of 32 dB at ff, 1.08 V.
*   Separate instances (matched pair).
xM1 NM VREF TAIL VIN sg13_lv_pmos w=40u l=1u ng=4
xM2 EA FB TAIL VIN sg13_lv_pmos w=40u l=1u ng=4
* NMOS mirror: 5 uA in W=1u L=2u, gmid_nmos_tt.csv L=2u -> 4.9 uA/um at VGS = 0.47 V, gm/ID = 7.8:
*   ~0.2 V overdrive (R6), so EA rests at VTN + 0.2 V; long L for output resistance (gm/gds = 40).
xM3 NM NM VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xM4 EA NM VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* C_c: 58 x 58 um MIM = 5.05 pF, zero 1/(2 pi 69k 5.05p) = 0.45 MHz <= fc,min/4 (crossover >= 2.52 MHz).
*   Plus plate on EA, bottom plate on the low-impedance node Z.
xCc EA Z cap_cmim w=58u l=58u
* R_z: triode NMOS with its source at VSS (Z rests at 0 V, so the gate drive is VBZ itself); same L as
*   cr_bias's replica diode (0.5u/6u) and 1.8x its W, so 1/R_z = 1.8 mu Cox (W/L)_r Vov tracks the bias
*   current. W = 0.9u sets k ~ 7, putting the crossover at 2.5-5.8 MHz over 0.25-1.5 mA on both
*   sides at all three corners (blk_ldo). EA jumps up to I_tail R_z ~ 0.7 V across the dead zone (R3).
xMRz Z VBZ VSS VSS sg13_lv_nmos w=0.9u l=6u ng=1
.ends cr_ota
