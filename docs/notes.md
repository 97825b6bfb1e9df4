# Design notes: failures met, their causes and fixes

Each entry: what failed, its cause, its fix, and the run that showed it (schematic runs, `signoff sim
signoff/cumreg.toml BENCH --corner C`, or a scratch deck where named).

## Converter (cr_sc_cell, cr_nov, cr_johnson)

1. **The counter did not count** (Q0 sat at 0.16 V, blk_conv at tt). Cause: internal nets `q0`/`q1` of
   cr_johnson had the names of its ports `Q0`/`Q90` once ngspice folds case, shorting two outputs. Fix:
   internal nets renamed `f0q`, `f0qb`, `f1q`, `f1qb`.
2. **Dead time under 0.3 ns at ff_hot** (0.26 ns, blk_conv). Cause: one L = 0.3 um delay inverter per chain
   was too fast at the fast corner. Fix: two long-L stages per chain (L = 0.6 um, then 0.3 um): 0.45 / 0.55 /
   0.76 ns at ff_hot / tt / ss_cold.
3. **A check in the bench's control block silently failed.** Cause: `>` and `<` in ngspice `let`/`if` are
   output redirections. Fix: `gt`, `lt`, `and`, `or`; each meas starts from a sentinel so that no figure is
   printed on a failed measure.
4. **blk_conv took 132 s for 1.1 us.** Cause: `.tran 20p` set a 20 ps maximum step (57,000 points). Fix: the
   step is left to the simulator with a 0.5 ns ceiling.

## LDO core and bias (cr_ota, cr_skinv, cr_pass, cr_bias)

5. **Plain skewed CMOS NAND/NOR stages failed R6** (blk_skinv, scratch sweeps at the four ends): gain 16-22,
   thresholds that followed VIN, a 25 mV dead zone at ss_cold and VM_P at 0.75 V, the OTA's ceiling, at
   ff_hot. Cause: a CMOS inverter's threshold tracks its supply, while the OTA's rest level tracks the NMOS
   threshold (R6). Fix: current-starved stages, an NMOS input against a VBP-biased PMOS pull-up, each loaded by
   a diode copy of its pass device; both thresholds now follow VTN: dead zone 89-124 mV over the corners.
6. **The sink stopped at 1.8 mA.** Cause: the minimum-width (0.15 um) copy device of MN runs at ~60 % of its
   drawn ratio. Fix: MN widened to 70 um.
7. **Sink phase margin 51 deg.** Cause: L = 2 um inverter inputs loaded EA and pulled the R_z pole down. Fix:
   inputs at L = 1 um.
8. **R6 at ff, 1.08 V: EA needed 0.80 V for 2 mA**, above the OTA's ceiling (A0 1 dB, error -41 mV). Fix: a
   wider INV_P input and the input pair's bulk at VIN: A0 34.6 dB there.
9. **Quiescent current 130 uA at ff_hot.** Cause: a too-wide INV_P input put VM_P below the OTA's rest level,
   so MP conducted at rest. Fix: INV_P input current density set to 2.2x the mirror's.
10. **Sink phase margin 39.5 deg at 0.25 mA, ss_cold.** Cause: the GN pole is low and the sink loop gain was
   ~2.5x the source's. Fix: INV_P pull-up doubled, R_z widened 0.5 -> 0.9 um, C_c 4 -> 5 pF.
11. **GP pole at 24 MHz.** Cause: the drain capacitance of the doubled pull-up. Fix: pull-up fingers at L = 1 um.
