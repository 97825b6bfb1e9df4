* cr_nov -- non-overlap generator and switch drivers for one cr_sc_cell
*
* phi1 = PH and EN. PH high and EN high: P1 high, P1B low (S1, S2 on). Otherwise phi2: P2 high, P2B low
* (S3, S4 on); EN low therefore parks the cell (P1 off, P2 on).
* Break-before-make: a cross-coupled NOR pair takes its feedback from the final outputs P1 and P2, so a
* phase starts only after the other phase's main gate has crossed the NOR threshold (~VIN/2).
* Dead time (P1 fall to P2 rise, or P2 fall to P1 rise, at VIN/2) = NOR + four inverter delays.
* In each chain the complement output (P1B, P2B) is one stage ahead of the true output and its driver sees
* a third of the load, so it turns its switches off first: the skew between P1/P1B (and P2/P2B) is a
* fraction of the dead time and never opens an S1-S3 (VIN-VOUT) or S2-S4 (VOUT-VSS) path.
* Loads (cr_sc_cell, gate charge 1.0-1.3 fF/um): P1 0.31 pF (S2 NMOS 312 um), P1B 0.12 pF (S1 60 um,
* S2 PMOS 48 um), P2 0.34 pF (S3 NMOS 312 um, S4 24 um), P2B 0.05 pF (S3 PMOS 48 um).
* Dead time (blk_conv dead_ns): 0.46 ns ff_hot, 0.76 ns ss_cold; skew P1/P1B, P2/P2B <= 0.15 ns.
* All devices at L = 0.13 um but the two delay stages of each chain (xe1-xe4, xf1-xf4), whose long L sets
* the dead time: with L = 0.3 um only, dead time was 0.26 ns at ff_hot, under the 0.3 ns floor.

.subckt cr_nov VIN VSS PH EN P1 P1B P2 P2B

* ab = NAND(PH, EN): low requests phi1. Minimum-ish 1 um devices: one cr_johnson output or a tie drives it.
xa1  ab   PH   VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xa2  ab   EN   VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xa3  ab   PH   na   VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xa4  na   EN   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
* a = not ab (logic only, drives one NOR input)
xb1  a    ab   VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xb2  a    ab   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* n1 = NOR(ab, P2): phi1 may start only once P2 is low. Series PMOS 2 um each to balance the 0.5 um NMOS.
xc1  c1m  ab   VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xc2  n1   P2   c1m  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xc3  n1   ab   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4  n1   P2   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* n2 = NOR(a, P1): phi2 may start only once P1 is low.
xd1  d1m  a    VIN  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xd2  n2   P1   d1m  VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xd3  n2   a    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4  n2   P1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- phi1 chain: n1 -> m11 -> m12 -> P1B ; m12 -> m13 -> P1
* xe1/xe2 (L = 0.6 um) and xe3/xe4 (L = 0.3 um): delay stages that set the dead time; m12 then fans out
* to the P1B driver and the P1 pre-driver (~11 um of gate).
xe1  m11  n1   VIN  VIN sg13_lv_pmos w=1u   l=0.6u  ng=1
xe2  m11  n1   VSS  VSS sg13_lv_nmos w=0.5u l=0.6u  ng=1
xe3  m12  m11  VIN  VIN sg13_lv_pmos w=2u   l=0.3u  ng=1
xe4  m12  m11  VSS  VSS sg13_lv_nmos w=1u   l=0.3u  ng=1
* P1B driver: 0.12 pF, 10-90 % edge ~0.15 ns tt with 3 um NMOS / 6 um PMOS (3x the unit inverter into
*   40 fF: between the 20 and 50 fF rows of inverter_tt.csv, 76-177 ps)
xe5  P1B  m12  VIN  VIN sg13_lv_pmos w=6u   l=0.13u ng=2
xe6  P1B  m12  VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=1
* P1 pre-driver (taper ~4 to the final stage)
xe7  m13  m12  VIN  VIN sg13_lv_pmos w=3u   l=0.13u ng=1
xe8  m13  m12  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* P1 driver: 0.31 pF; 6 um NMOS / 12 um PMOS keep the edge < 0.5 ns at ss_cold: 6x the unit inverter of
*   inverter_*.csv (1/2 um) into 0.31 pF is the unit into ~52 fF: rise 177 ps tt, 256 ps ss_cold (50 fF rows).
xe9  P1   m13  VIN  VIN sg13_lv_pmos w=12u  l=0.13u ng=4
xe10 P1   m13  VSS  VSS sg13_lv_nmos w=6u   l=0.13u ng=2

* ---- phi2 chain: n2 -> m21 -> m22 -> P2B ; m22 -> m23 -> P2 (same delays as phi1)
* delay stages as xe1-xe4
xf1  m21  n2   VIN  VIN sg13_lv_pmos w=1u   l=0.6u  ng=1
xf2  m21  n2   VSS  VSS sg13_lv_nmos w=0.5u l=0.6u  ng=1
xf3  m22  m21  VIN  VIN sg13_lv_pmos w=2u   l=0.3u  ng=1
xf4  m22  m21  VSS  VSS sg13_lv_nmos w=1u   l=0.3u  ng=1
* P2B driver: 0.05 pF only
xf5  P2B  m22  VIN  VIN sg13_lv_pmos w=3u   l=0.13u ng=1
xf6  P2B  m22  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xf7  m23  m22  VIN  VIN sg13_lv_pmos w=3u   l=0.13u ng=1
xf8  m23  m22  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* P2 driver: 0.34 pF, as P1
xf9  P2   m23  VIN  VIN sg13_lv_pmos w=12u  l=0.13u ng=4
xf10 P2   m23  VSS  VSS sg13_lv_nmos w=6u   l=0.13u ng=2

.ends cr_nov
