* cr_skinv -- skewed-threshold inverter pair driving the cumreg pass devices (continuous-time comparators).
* Ports: VIN VSS EA VBP SRC_EN SNK_EN GP GN
*   INV_P = NAND(EA, SRC_EN) -> GP, high threshold VM_P: EA > VM_P pulls GP low (MP on).
*   INV_N = NOR(EA, SNK_ENB) -> GN, low threshold VM_N: EA < VM_N pulls GN high (MN on).
*   SRC_EN, SNK_EN active-high, VIN/VSS levels. SRC_EN low holds GP = VIN; SNK_EN low holds GN = VSS.
*   SNK_ENB is made here (R1). VM_P - VM_N is the dead zone in which neither pass device conducts.
* Each inverter is an NMOS input against a PMOS pull-up current from VBP (a current-starved inverter):
*   its threshold is the EA at which the NMOS sinks that fixed multiple of the bias current, so both
*   thresholds follow VTN like the OTA's rest level (the NMOS mirror's VGS), not VIN (R6).
* Each output is diode-loaded by a scaled replica of its pass device, so the pass device mirrors the
*   inverter's surplus current: gain 5.7-8 while the pass device carries 0.25-2 mA, and
*   G_eff = A_inv gm_pass = N gm_in. Output pole at 0.25 mA = gm_pass / (N C_gate): GP 31-37 MHz,
*   GN 9-20 MHz (N = 280 for MN's 3 mA; the sink crossover is kept <= 5.8 MHz, PM >= 52 deg).
* Simulated (blk_skinv, tt / ss_cold / ff_hot): VM_P = 0.51 / 0.52 / 0.53 V, VM_N = 0.41 / 0.43 / 0.40 V
*   (10 uA pass-current edges), dead zone 103 / 89 / 124 mV around the OTA rest level (0.47-0.49 V).
.subckt cr_skinv VIN VSS EA VBP SRC_EN SNK_EN GP GN
* ---- INV_P: NAND(EA, SRC_EN) -> GP.
* Pull-up I_P = 16 / 10 / 24 uA at tt / ss_cold / ff_hot (simulated): 9 fingers of 4u/1u, i.e. the
*   unit (4u/2u) at half L; half the drain area of 18 units at L = 2u keeps the GP pole above 30 MHz.
xPPS GP VBP VIN VIN sg13_lv_pmos w=36u l=1u ng=9
* Diode load: replica of MP (W=50u L=0.13u) at 1/150: MP carries ~150 x (I_in - I_P).
xPPD GP GP VIN VIN sg13_lv_pmos w=0.33u l=0.13u ng=1
* Enable pull-up: SRC_EN low holds GP at VIN.
xPPE GP SRC_EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
* Input: I_P ~ 16 uA in W=1.4u L=1u is ~11 uA/um, gmid_nmos_tt.csv L=1u -> VGS = 0.51 V, gm/ID = 7.3
*   (strong inversion, so G_eff = N gm_in grows only as sqrt of the pass current): 2.2x the OTA mirror's
*   density, VM_P sits 35-50 mV above the OTA rest level at every corner. A lower density put VM_P below
*   the rest level at ff_hot; a 2x higher one put EA for 2 mA beyond the OTA's ceiling at ff, 1.08 V.
*   The large I_P raises G_eff_P (N I_P ~ 2.4 mA) to match the sink side's G_eff_N ~ I_MN,max gm/ID.
xNPA GP EA NP VSS sg13_lv_nmos w=1.4u l=1u ng=1
* Enable: wide, short, little source degeneration.
xNPE NP SRC_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* ---- INV_N: NOR(EA, SNK_ENB) -> GN.
* Pull-up I_N = 10 unit sources = 10 uA (the idle stage's crowbar while MP drives), through the enable
*   PMOS (off when SNK_EN is low).
xPNE NQ SNK_ENB VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xPNS GN VBP NQ VIN sg13_lv_pmos w=40u l=2u ng=10
* Diode load: minimum-width replica of MN (W=70u L=0.13u) at 1/467 drawn (~1/280 in effect, narrow
*   width): MN carries ~280 x (I_N - I_in), up to 2.8 mA at tt.
xNND GN GN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Input: I_N = 10 uA in W=2u L=1u is 5 uA/um, gmid_nmos_tt.csv L=1u -> VGS = 0.42 V, gm/ID = 10:
*   the OTA mirror's density at a shorter L, VM_N sits ~60 mV below the OTA rest level.
xNNA GN EA VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* Enable pull-down: SNK_EN low (SNK_ENB high) holds GN at VSS.
xNNE GN SNK_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- SNK_ENB = NOT(SNK_EN): minimum static inverter.
xPI SNK_ENB SNK_EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xNI SNK_ENB SNK_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cr_skinv
