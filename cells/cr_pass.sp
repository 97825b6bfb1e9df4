* cr_pass -- push-pull pass devices of the cumreg LDO (source MP, sink MN).
* Ports: VIN VSS VOUT GP GN
*   GP: gate of MP (VIN -> VOUT, sources the load's deficit); GP = VIN holds MP off.
*   GN: gate of MN (VOUT -> VSS, sinks the converter's surplus); GN = VSS holds MN off.
*   Each gate is driven by a diode-connected replica in cr_skinv (MP : replica = 150, MN : replica = 467
*   drawn), so each pass device mirrors its inverter's output current.
.subckt cr_pass VIN VSS VOUT GP GN
* MP: 2 mA at ss_cold (1.08 V, -20 C) with VSD = 0.4 V at VSG = 0.87 V (GP = 0.22 V, simulated), inside
*     INV_P's reach (3.1 mA at full drive, ss_cold). L = 0.13u: smallest gate (~100 fF) for INV_P's pole,
*     strong inversion over 0.25-2 mA: gm 4.9 / 8.9 mS at 0.5 / 1.5 mA (tt, simulated). ng=10: 5 um fingers.
xMP VOUT GP VIN VIN sg13_lv_pmos w=50u l=0.13u ng=10
* MN: 3 mA at ss_cold with VDS = 0.55 V at VGS = 0.73 V (simulated); W = 70u so that its minimum-width
*     replica (0.15u) gives a 467:1 mirror (~280:1 in effect) and INV_N's 10-unit pull-up reaches
*     2.4 / 2.8 / 3.5 mA at ss_cold / tt / ff_hot (blk_skinv sweep). gm 7.2 / 15.4 mS at 0.5 / 1.5 mA (tt).
*     ng=14: 5 um fingers.
xMN VOUT GN VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14
.ends cr_pass
