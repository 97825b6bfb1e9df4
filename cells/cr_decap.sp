* cr_decap: MOS gate decap on the 0.55 V output, under the flying-capacitor MIM array.
* Target ~4.6 nF at 0.55 V: C_node >= 5.2 nF = bench 200 pF + 4 x 100 pF Cfly + decap (1 MHz tone, 12 dB).
*
* Device choice (scratch C(V) runs, 10u x 10u devices, AC 1 MHz, per um2 of gate; 10u x 2u within 2 %):
*                         tt 27 C          ss -20 C         ff 85 C
*   lv NMOS, gate on VOUT 11.6 fF, 6.6 pA   11.3 fF, 1.1 pA   12.0 fF, 42 pA
*   lv PMOS, gate on VSS  11.2 fF, 3.1 pA   10.6 fF, 0.8 pA   11.7 fF, 13 pA
* At 0.55 V both sit just in inversion (|VGS| - |VT| ~ 0.1-0.2 V at L = 10u) and give 92-97 % of their 0.66 V
* capacitance; ss_cold costs 5 % (PMOS). Gate tunnelling sets the leakage: the PMOS leaks 3x less than the
* NMOS at ff_hot, so the decap is PMOS, gate at VSS, source/drain/n-well on VOUT.
*
* Size: C_node >= 5.2 nF must hold at ss_cold too, where Cfly is 1.1 x 100 pF (cap_wcs) and the PMOS gives
*   10.7 fF/um2 (10u x 2u, ss -20 C): decap >= 5.2 - 0.2 - 0.44 = 4.56 nF -> 426,000 um2 of gate
*   = 1075 x (W = 200u, ng = 20 fingers of 10u, L = 2u; 1 % over the hand figure, from blk_decap). ~4.8 nF at tt.
*   L = 2u: the quasi-static model shows no channel RC, so it is set by hand: the channel sheet resistance
*   near threshold is ~75 kohm/sq (PMOS, |VGS| - |VT| ~ 0.15 V), a 10u x 2u finger contacted on both sides
*   has tau ~ R_sq (L/W) C / 12 ~ 0.3 ns, well above the 50 MHz charge events. At L = 10u tau would be
*   ~7 ns and the decap would not see the ripple.
*   Area ~0.43 mm2 of gate, ~0.5 mm2 with wells and taps, under and beside the 0.27 mm2 MIM array.
* Leakage at ff_hot: 430,000 um2 x 15 pA/um2 ~ 6.4 uA (the architecture's budget is 1 uA per 2 nF, 2.4 uA
*   at this size: over by ~2.7x; no sg13_lv device leaks less per fF).
* Not a matched device: one instance with m is fine here.
*
* Ports: VOUT VSS

.subckt cr_decap VOUT VSS
xdec VOUT VSS VOUT VOUT sg13_lv_pmos w=200u l=2u ng=20 m=1075   ; 1075 x 400 um2 = 0.43 mm2 -> 4.56 nF at ss_cold (blk_decap)
.ends cr_decap
