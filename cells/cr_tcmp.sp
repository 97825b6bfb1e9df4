* cr_tcmp: window test comparator. Two PMOS-input StrongARM comparators, each wired straight to its own
* window pin (no mux, R7), one strobe latches both verdicts into NOR SR latches (R8).
*   ABOVE_LO = 1 when FB > VWIN_LO      BELOW_HI = 1 when FB < VWIN_HI
* CLK_CMP low = reset: both StrongARM outputs low, the latches hold. CLK_CMP rising = decide.
* Inputs at 0.55 V common mode with VIN = 1.08..1.32 V: PMOS input pair, bodies tied to the tail node
* (no body effect on the pair: more headroom at ss_cold/1.08 V).
*
* Offset (Pelgrom). The kit's mismatch library gives, per device, sigma(dVT) = A/sqrt(W*L):
*   sg13_lv_pmos A = 2.2 mV*um, sg13_lv_nmos A = 3.9 mV*um (sg13g2_moslv_mismatch.lib, delvto_mm);
*   a pair's difference is sqrt(2) larger: A_VT(pair) = 3.1 mV*um (PMOS), 5.5 mV*um (NMOS).
*   Scratch check (mos_tt_mismatch, seeds 1..30, diode pairs at 5 uA): PMOS 16u/0.5u pair sigma(dVGS) =
*   0.85 mV (1.10 expected), NMOS 4u/1u pair 2.61 mV (2.76 expected): A_VT as above, taken unchanged.
*   Pairs here: input 32u/0.4u -> 0.87 mV; latch PMOS 12u/0.5u -> 1.27 mV; latch NMOS 8u/1u -> 1.95 mV.
*   The latch terms are divided by the pair's gain before regeneration, which is low: at tt the pair runs
*   at VSG ~0.63 V, gm/ID ~7 (gmid_pmos_tt.csv L=0.50 VSD=0.6 VSG=0.63 -> 6.4 uA/um, gm/ID 7.0). Scratch
*   runs with mismatch on one group only (8 seeds each, an earlier cut with 4u/0.5u latch NMOS) gave
*   1.6 mV from the input pairs and 2.6 mV from the latches: an effective gain of only ~1.5 at the NMOS
*   latch, hence its 8 um2. cmp_offset, 30 mismatch samples (scratch runs of the bench's deck):
*   sigma(offset_mv) / sigma(offset_hi_mv) = 2.28 / 1.75 mV at tt, 1.29 / 0.87 mV at ss_cold (the pair in
*   weak inversion, more gain). OPEN at ff_hot (pair at VSG ~0.77 V, least gain): 5.1 / 4.3 mV over the 25
*   samples that gave a figure; in 5 the fine pass missed the edge the coarse pass found, i.e. the verdict
*   there depends on the strobe history by a few mV (suspected: the post-decision kick, unequal on the two
*   gates, decays only ~60 % in the 22 ns filters between 50 MHz strobes).
* Matched devices are separate instances, never m=.
*
* Ports: VIN VSS FB VWIN_LO VWIN_HI CLK_CMP ABOVE_LO BELOW_HI
* Inner nodes: ckb (strobe to the tails, high = reset), comparator LO: da1 da2 (input drains), oa1 oa2
* (outputs, oa1 high = FB above VWIN_LO), qa qab (latch); comparator HI: db1 db2, ob1 ob2 (ob1 high = FB
* below VWIN_HI), qb qbb (qa = ABOVE_LO, qb = BELOW_HI, held); filtered gates gla gfa gfb ghb.

.subckt cr_tcmp VIN VSS FB VWIN_LO VWIN_HI CLK_CMP ABOVE_LO BELOW_HI

* ---- Strobe buffer: three inverters, CLK_CMP -> ckb (inverted). ckb drives 2 tails (2 x 16u/0.13u of PMOS
* gate) and 8 reset NMOS (8 x 1u/0.13u): ~60 fF. Fan-out ~3 per stage keeps its edge near 100 ps.
xck1n ck1 CLK_CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; input stage: small load on the CLK_CMP pin
xck1p ck1 CLK_CMP VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1    ; PMOS 2x NMOS for a mid-rail threshold
xck2n ck2 ck1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1      ; fan-out 3
xck2p ck2 ck1 VIN VIN sg13_lv_pmos w=3u l=0.13u ng=2
xck3n ckb ck2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2        ; fan-out ~3, drives ~60 fF of ckb
xck3p ckb ck2 VIN VIN sg13_lv_pmos w=8u l=0.13u ng=4

* ---- Input RC isolation (kickback). When a tail switches on, its node steps ~0.6 V and the pair's Cgs
* throws tens of fC onto both gates. Gates fed straight from the 1 kohm window sources (first cut) read FB
* 30-90 mV off: the kick on each pin followed its own impedance, and FB carries two comparators. Each gate
* now sits on its own 2 pF MIM cap behind its own 10 kohm rppd: the kick (29 mV in blk_tcmp at tt, the two
* gates of a pair within 0.03 mV) is common mode, and the pin's own impedance (0 to 1 kohm) changes
* the RC by < 10 %, so the differential part is a fraction of a mV (cmp_offset mean at tt: -0.6 mV).
* tau ~22 ns: the FB gates lag a ramp by 22 ns (0.3 mV at 15 mV/us); the sequencer settles many cycles.
xrla VWIN_LO gla VSS rppd w=0.5u l=19u          ; 10 kohm (~260 ohm/sq x 38 sq): >> the 1 kohm source
xrfa FB      gfa VSS rppd w=0.5u l=19u          ; same, FB's branch into comparator LO
xrfb FB      gfb VSS rppd w=0.5u l=19u          ; same, FB's branch into comparator HI
xrhb VWIN_HI ghb VSS rppd w=0.5u l=19u          ; same
xcla gla VSS cap_cmim w=36.5u l=36.5u           ; 2.0 pF: 30 fC kick -> 15 mV common mode
xcfa gfa VSS cap_cmim w=36.5u l=36.5u
xcfb gfb VSS cap_cmim w=36.5u l=36.5u
xchb ghb VSS cap_cmim w=36.5u l=36.5u

* ---- Comparator LO: side 1 = VWIN_LO, side 2 = FB. FB > VWIN_LO -> side 1 carries more current -> oa1 high.
xta  ta ckb VIN VIN sg13_lv_pmos w=16u l=0.13u ng=8          ; tail switch, minimum L: a few tens of mV at the peak
*                                                              current keeps the pair's headroom at ss_cold/1.08 V
xa1  da1 gla     ta ta sg13_lv_pmos w=32u l=0.4u ng=16      ; input pair: W*L = 12.8 um2 -> 0.87 mV; W/L 80 for
xa2  da2 gfa     ta ta sg13_lv_pmos w=32u l=0.4u ng=16      ;   current at VSG 0.5 V, ss_cold (gmid_pmos_ss_cold.csv
*                                                             L=0.50 VSD=0.6 VSG=0.50 -> 0.77 uA/um): decision < 5 ns
xa3  oa1 oa2 da1 VIN sg13_lv_pmos w=12u l=0.5u ng=6          ; latch PMOS: W*L = 6 um2 -> 1.27 mV before the
xa4  oa2 oa1 da2 VIN sg13_lv_pmos w=12u l=0.5u ng=6          ;   pair's gain; W passes the pair's current to oa
xa5  oa1 oa2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4            ; latch NMOS: W*L = 8 um2 -> 1.95 mV before the
xa6  oa2 oa1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4            ;   pair's ~1.5 gain: the main offset term; larger
*                                                             area loads oa: 4.7 ns decision at ss_cold
xa7  da1 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; reset: da, oa to VSS in < 1 ns of the 10 ns
xa8  da2 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ;   low phase (no memory of the last verdict)
xa9  oa1 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xa10 oa2 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---- Comparator HI: side 1 = FB, side 2 = VWIN_HI. FB < VWIN_HI -> side 1 carries more current -> ob1 high.
xtb  tb ckb VIN VIN sg13_lv_pmos w=16u l=0.13u ng=8          ; as xta
xb1  db1 gfb     tb tb sg13_lv_pmos w=32u l=0.4u ng=16       ; as xa1/xa2
xb2  db2 ghb     tb tb sg13_lv_pmos w=32u l=0.4u ng=16
xb3  ob1 ob2 db1 VIN sg13_lv_pmos w=12u l=0.5u ng=6          ; as xa3/xa4
xb4  ob2 ob1 db2 VIN sg13_lv_pmos w=12u l=0.5u ng=6
xb5  ob1 ob2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4            ; as xa5/xa6
xb6  ob2 ob1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xb7  db1 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; as xa7..xa10
xb8  db2 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xb9  ob1 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xb10 ob2 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---- NOR SR latches (R8): S = oa1/ob1, R = oa2/ob2. Both low in reset -> hold.
*   qa  = NOR(oa2, qab)   qab = NOR(oa1, qa)   -> oa1 high sets qa = 1, oa2 high clears it.
* The set/reset input drives the PMOS next to VIN in each NOR, so both StrongARM outputs see the same load.
* NMOS 0.5u against two series PMOS 2u: threshold near mid-rail (estimated), above the common rise of oa1/oa2
* before they split, so a close decision does not disturb the held state.
xla1n qa  oa2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xla2n qa  qab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xla1p la1 oa2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xla2p qa  qab la1 VIN sg13_lv_pmos w=2u l=0.13u ng=1
xla3n qab oa1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xla4n qab qa  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xla3p la2 oa1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xla4p qab qa  la2 VIN sg13_lv_pmos w=2u l=0.13u ng=1
xlb1n qb  ob2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xlb2n qb  qbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xlb1p lb1 ob2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xlb2p qb  qbb lb1 VIN sg13_lv_pmos w=2u l=0.13u ng=1
xlb3n qbb ob1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xlb4n qbb qb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xlb3p lb2 ob1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xlb4p qbb qb  lb2 VIN sg13_lv_pmos w=2u l=0.13u ng=1

* ---- Output buffers: inverters from the latch's complement node; each drives one flip-flop D input
* (~2 fF) plus wire. 1u/2u gives < 100 ps there.
xoan ABOVE_LO qab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoap ABOVE_LO qab VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xobn BELOW_HI qbb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xobp BELOW_HI qbb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1

* ---- Local supply decoupling: each strobe draws ~1 mA peaks from VIN for ~1 ns. ~1 pF of NMOS gate beside
* the comparators (gate on VIN, strongly inverted: 12 fF/um2). Without it one mismatch sample (seed 21, tt)
* stopped with 'timestep too small' at VIN; a 1 pF MIM there (its 55 mohm series R makes a stiff node) moved
* the same stop to seed 18 at ss_cold.
xcvin VSS VIN VSS VSS sg13_lv_nmos w=10u l=8u ng=1   ; 80 um2 -> ~1 pF

.ends cr_tcmp
