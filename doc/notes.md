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

## Test comparator and decap (cr_tcmp, cr_decap)

12. **Kickback: r7_ok = 0, FB read 30-90 mV off** (blk_tcmp, gates wired straight to the 1 kohm pins).
   Cause: the tail node's 0.6 V step couples through Cgs onto each pin in proportion to its own impedance,
   and FB carries two comparators. Fix: each gate behind its own 10 kohm rppd and 2 pF MIM: the kick is
   common mode (29 mV, the two gates of a pair within 0.03 mV).
13. **A verdict silently read 0.** Cause: inside `.control`, `let a = x > y` redirects to a file named `y`.
   Fix: `gt`/`lt`/`eq`.
14. **800 ns of blk_tcmp took 66 s.** Cause: `.tran 10p` capped the step at 10 ps. Fix: 0.2 ns step, 1 ns
   ceiling; cmp_offset is a coarse pass (2.5 mV steps over +/-30 mV) then a fine pass (0.3 mV) in one run with
   `alterparam`/`reset`, which keep the mismatch sample.
15. **Decision 5.3 ns at ss_cold** (limit 5). Cause: the winning output rose through an input pair at VSG
   0.5 V. Fix: pair 32u/0.4u, latch PMOS 12u/0.5u, latch NMOS 8u/1u: 4.68 ns.
16. **Wrong verdicts at ss_cold with the latch PMOS wells on their sources.** Cause not found; the change was
   reverted (wells at VIN).
17. **Offset sigma 3.1 mV at tt** (scratch mismatch runs, 30 seeds) with a 4u/0.5u latch NMOS. Runs with
   mismatch on one device group at a time showed the latch dominating (2.6 mV against 1.6 mV from the
   pairs). Fix: 8u/1u latch NMOS: 2.28 mV (LO) / 1.75 mV (HI) at tt.
18. **'Timestep too small' at node VIN** in one mismatch sample (tt, seed 21); a 1 pF MIM on VIN moved it to
   ss_cold seed 18. Fix: ~1 pF of NMOS gate decoupling on VIN inside the cell.
19. **Decap channel RC** is not in the kit's quasi-static model: L = 2 um was chosen by a hand estimate (tau
   ~0.3 ns; ~7 ns at L = 10 um, too slow for the 20 ns charge events). An estimate, not a simulation.

## Top level and benches (cr_top, benches/)

20. **ldo_dc printed an empty figure and took the wrong worst** (first tt run). Cause: each `op` makes a new
   plot, and a vector made by `let` after the first op is not seen after the second. Fix: the first result is
   carried in a control variable.
21. **psrr never printed** (first tt run: "not settled before the tone: 2 us averages differ by 0.611 mV").
   Cause: with the tone at 4 us the first 2 us average still held the settling from the initial state (a
   ~1 mV dip and recovery over 0-2.5 us). Fix: the tone starts at 6 us (averages over 2-4 and 4-6 us).
22. **Transients cost 17-45 s per simulated us** (blk_conv at reltol 1e-4: 43 s/us). Cause: ~200 PSP
   devices and the switching edges every 10 ns; reltol 1e-4 cost 2.4x for < 0.2 % change in blk_conv's
   figures. Fix: the default reltol (1e-3) with gear integration; the load bench's plateaus shortened to
   2.5 us each.

## Corners, mismatch and the drawn core

23. **Sink loop margin fell to 33 deg over mismatch** (loop_snk, ss_cold, 0.5 mA, 20 samples: 33.3-74.8 deg).
   Cause: the sink's copy device was a minimum 0.15 x 0.13 um NMOS (sigma(VT) ~28 mV) running a 1:280
   mirror, so its VT moved both the loop gain and the GN pole, which sat at 9-20 MHz. Fix: copies of 1 um
   (MN, 1:90) and 0.5 um (MP, 1:120) at the pass devices' L, INV_N's pull-up raised to 40 uA with a
   4u/0.5u input. The GN pole at 0.25 mA moves from 9-20 MHz to 30-33 MHz (blk_ldo, extracted core), and
   the worst sample at 0.25-1.5 mA is 65.5 deg on the schematic and 56.3 deg on the extracted core
   (pm_sink_mismatch, 20 samples at each corner).
24. **Source reach 1.77 mA at ss, 85 C, 1.08 V** after the MP copy went from 1:150 to 1:100 (scratch DC
   sweep of the core, 10 mV error). Cause: the same EA now drives less MP current. Fix: MP 60 um
   (1:120): 2.12 mA there.
25. **One sink loop sample had no crossover at 1.5 mA, ss_cold** (|T| never reached 1). Cause: the sink's
   reach was 1.86 mA nominal at ss_cold, and that sample's copy offset left it under 1.5 mA, so the loop
   was open. Fix: MN 90 um (1:90): 2.39 mA at ss_cold.
26. **R_z saturated near 2 uA.** Cause: the triode NMOS R_z shared its gate drive with a 1 uA diode
   replica, so the 0.7 V jump that the crossing analysis counted on could not happen. Fix: R_z is six
   rppd segments (100 kohm); k = gm1 R_z is a ratio of two rppd resistors in the weakly inverted pair and
   holds without a replica, and VBZ and its bias branch are gone.
27. **Rejection 11.6 dB at the dead-zone centre** (psrr at VIN 1.202 V, tt). Cause: with neither pass
   device conducting only Rout C_node filters the tone, 0.27 us. Fix: decap 8.4 nF at tt (C_node 9 nF),
   15.3 dB at the same VIN; R_z raised from 69 to 100 kohm so that the stopped loops keep their
   crossover.
28. **The sweep decks stopped with 'load.txt: no such variable'.** Cause: ngspice reads `$load.txt` as
   one variable name. Fix: `loop_{$load}.txt`.
29. **cr_bias's rppd printed 'V(i1,c) voltage is greater than specified by vmax'** at ss_cold and in DC
   sweeps. Cause: the kit's rppd leaves the r3_cmc model's vmax at its default of 9.9e9 V, so the warning
   fires only on a Newton iterate far from any solution while the beta multiplier leaves its zero-current
   state. The converged voltage across the resistor is 67 mV, and a .nodeset near the solution removes
   the warning with the same result. No fix needed in the cell.
30. **The load bench's pass-device probes stopped working on the drawn core.** Cause: the extracted
   netlist is flat and renumbers its devices. A first repair read the core's own supply straps, but its
   quiescent current moves by up to 50 uA between the source and sink states, so the overlap came out
   near 50 uA. Fix: MP and MN have their own source pins (VINP, VSSP) on bars apart from the rings, and
   cr_top straps each to its rail through 0.5 ohm; the load bench reads each pass current there.
31. **The comparator's verdict depended on the verdict it held by 0.2-0.35 mV** (cmp_offset run from above
   and from below, ff_hot, seeds 1-3). Cause: the NOR latch hung on the StrongARM outputs, and its input
   devices' drains sit at the held state, so the outputs saw a load that depended on it while deciding.
   Fix: an inverter on each output (high in every reset) and a NAND SR latch behind them; both directions
   now agree within one 0.04 mV step.
32. **The offset bench measured hysteresis.** Cause: strobes every 20 ns into 22 ns input filters, FB
   through 1 kohm, and a ramp that lagged the gates. Fix: one settled strobe per level (at least 11 tau) in
   a bisection kept in one sample, FB from 1 ohm, both comparators judged.
33. **'Timestep too small' at VIN on a decision close to a tie** (cmp_offset, tt samples 8 and 22, default
   reltol). Fix: reltol 1e-4 in that deck; samples 8 and 10 give the same trip points at 1e-4 and 1e-5.
34. **The first offset deck cost 17 s a sample.** Cause: a 0.2 ns ceiling on the time step. Fix: a 2 ns
   ceiling, with the same trip points at 0.2, 2 and 5 ns, and `alter` on the level sources instead of a
   reset.
35. **The OFF_SRC dwell of the modes bench was too short** once C_node reached 9 nF: VOUT left the window
   after 3.66 us of a 4 us dwell at ff_hot. Fix: OFF_SRC 7 us and OFF 4 us.
36. **C_node read 7.1 nF from the OFF ramp at ss_cold.** Cause: the slope was fitted down to 0.34 V, where
   the decap's capacitance falls. Fix: the slope is fitted only on the way out to the exit level (8.6 nF).
37. **startup_run stopped with 'timestep too small' at VIN** (VIN 0.52 V, converter switching from the
   start of the ramp, 2 ns step ceiling). Fix: a 1 ns ceiling.
38. **The first layout failed LVS with open PNS columns.** Cause: the source and drain straps were cut at a
   fixed x, so columns beyond it had vias but no Metal2. Fix: each strap spans all its via columns.
39. **The first layout had five M1.b errors.** Cause: 0.4 um Metal1 pads of the via stacks on the gate pads
   came 0.15 um from the last contact column. Fix: 0.3 um pads.
40. **LVS refused the schematic's wire-load capacitors** (Cw_EA, Cw_GP, Cw_GN). Cause: the drawn core's
   schematic must hold only what the layout holds. Fix: the estimates left cr_ldo_core; the extracted
   netlist carries 25 / 16 / 27 fF on EA, GP and GN against the 5 / 6 / 6 fF estimated, and 32 fF on the
   compensation node Z from the MIM's bottom plate. The sink's margin fell from 71.5-73.8 to 64.7-67.5 deg
   (blk_ldo, schematic against extracted), mostly from Z and EA.
41. **The 50 us start-up ramp at ff_hot did not finish in 20 minutes** in the whole sign-off run. Cause:
   the bench's clock toggled the clock gate's input from t = 0, which set the time step over the whole
   ramp. Fix: the clock starts once VIN has ramped, as from logic on the same rail.

## Test-mode sequencer (cr_testseq, tb/, flow/)

42. **The first sequencer was 166 cells** (Yosys with the kit's typ Liberty). Cause: an up-counter compared
    against each state's last count, and against that count less two for the strobe. Fix: a down-counter
    loaded on entry to each state, which ends at zero and strobes at two (138 cells, 28 of them flops).
43. **A clock-gating check passed with the gate held open in END** (seq_bench on a copy with the END term
    removed from the enable). Cause: Icarus 13 returns an empty string from `c ? "" : $sformatf(...)`, so
    the failed check printed PASS. Fix: every message is built with `if`. The bench then failed each of
    nine broken copies of the RTL (a pair in the wrong word bits, the strobe one cycle early, a dwell one
    cycle long, the gate held open in IDLE and in END, WORD without reset, CONV_EN reset low, the strobe
    without the synchronised request, SRC_EN low in END).
44. **The corner timing script printed slacks of 9.4e9 ns and then stopped with signal 11.** Cause:
    `sta::worst_slack` returns ns in this openroad, not seconds, and `sta::max_fanout_violation_count`
    crashes unless a check report has run first. Fix: the slacks are read from `report_worst_slack`, and
    `report_check_types` runs before the counts.
45. **The kit-cell netlist costs more than the regulator it sits beside.** 138 cells are 1,564
    transistors (the 28 flops alone are 896), and a 320 ns reset-and-start run at a 0.1 ns step took
    157 s in ngspice at tt. No fix in the sequencer, because every flop holds state the test needs. Its
    cost in the iq bench, where only the ICG toggles, has not been measured yet.

## Model (model/, measure/model_bench.py)

46. **The load bench's ripple could not be the model's reference.** Its 1 mA plateau reads 3.6 / 3.0 /
    3.8 mV (tt / ss_cold / ff_hot) while each single period holds 1.07 / 0.11 / 2.56 mV. Cause: the
    plateau's window starts while VOUT is still settling from the step, and its drift is in the
    peak-to-peak. Fix: the model bench measures cr_top's switching ripple over the last four periods of
    its own run, less the straight line through their period averages (post.switching_ripple). A line
    fitted to the samples themselves would tilt with the sawtooth and take up to a quarter of it.
47. **The model's ripple at ss_cold was 0.041 mV against 0.116 mV on transistors** (first model bench
    run). Cause: at 1.08 V the converter carries only 0.15 mA of back-flow, and the driver edges set the
    ripple. P2B switches 0.12 ns before P2 (driver skew), so phase 2 opens through S3's PMOS alone with the top plate at VIN
    (4.8 mA), and each gate has 20 to 170 fF to the plates and VOUT. Fix: the skew (drive run), the
    PMOS's chord resistance from VIN and each gate's capacitances (cell run) are model parameters: 0.103 mV
    (−11 %). At tt they moved the model from 1.004 to 1.065 mV against 1.066 mV.
48. **`import model` in the bench found the bench itself.** Cause: benches/model.py and the package
    model/ share a name, and psrr_centre, which the bench imports, puts benches/ first on the path. Fix:
    the bench is measure/model_bench.py in the package measure/, run as a module from the project's root.
49. **The drive run's analysis grew to 4 GB and never ended.** Cause: waveform.first_crossing, started
    from just after a crossing, looks at the interval that holds it and returns the same crossing again.
    Fix: the bench finds every crossing of a gate in one vectorised pass.
50. **The noise run stopped with 'no such vector onoise_spectrum'.** Cause: after `noise` the current
    plot is noise2, the summary. Fix: `setplot noise1` before the spectrum is written.
51. **ngspice's noise summary gives each r3_cmc resistor an aggregate line larger than the whole output
    noise** (5.8e-5 V against 3.6e-5 V in a two-resistor deck). Its named parts (body thermal, body 1/f,
    the end resistances) add up correctly, so only they are summed for the rppd share.

## Test mode on transistors (cr_ip, benches/testmode.sp, benches/iq.sp)

52. **The testmode deck cost 100 s of one thread a simulated microsecond** (a copy with short counts,
    2.1 µs, tt: 3.5 min). Cause: any XSPICE device lowers ngspice's trtol from 7 to 1 for the whole
    circuit ('Reducing trtol to 1 for xspice A devices' in the log). Fix: `set xtrtol=7` in the deck,
    together with a 1 ns print step: 2.2 min for the same copy.
53. **The kit-cell sequencer stopped with 'timestep too small' at VIN** (iq on cr_ip stepping from reset,
    tt, at 100 ns with a 2 ns step ceiling and at 140 ns with 1 ns, both on clock edges of SRC, and the
    netlist alone on a 1 ohm supply at 140 ns). Cause: not found. The netlist alone ran with
    reltol 1e-4, and with VIN through 1 mohm, but at 600 s of one thread a simulated microsecond.
    Fix: the iq bench starts in END with the flip-flops set by .ic (measure/seq_state.py), so only the
    ICG toggles, and the sequence is not stepped on transistors.
54. **The iq window did not hold still** (first iq run on cr_ip from END, tt). From its initial 0.55 V,
    VOUT slid through the dead zone at 0.28 mV/µs on the decap's leakage, and the input current rose from
    54.5 to 56.9 µA over 3 µs. VOUT moved 0.50 mV across the window. Cause: in the dead zone neither pass
    device supplies the leakage. Fix: a 50 µA, 0.6 µs kick from the tester puts the source device on first.
    VOUT then moves 0.10 mV across the window and the current reads 61.1 µA. post.py iq now refuses a
    window that VOUT moves 0.25 mV across.

## Review of the changed plan

55. **Two faulty parts of the sequencer bench gave words that the circuit cannot give** (review C4). A
    0.4 mA sink leak was modelled as reading 11 in OFF_SRC and a dead source as 01 only in SRC. Cause: the
    bench's regulator model decided each state's verdicts from that state's enables alone, with no memory
    of VOUT. Fix: the model integrates the tester's current into 9 nF and each enabled device pulls only
    towards 0.55 V, so the leak reads 11 11 01 01 and the dead source 01 01 11 01.
56. **OFF's count was short of twice its exit time** (review C7). Cause: the exit time came from the modes
    bench, whose OFF_SRC dwell of 7 µs ends lower than the sequencer's 7.3 µs. Fix: 205 cycles (4.1 µs).

## Test-mode sequencer, second cut (refresh, qualification, Gray STATE)

57. **`make seq_end` stopped: 'x141: its output n35 is no named signal, nor inverted into one'.** Cause:
    the first qualifying counter reset to 16, so Yosys gave count[4] a reset flop with an inverter behind
    it, and the inverter's output lost the name count_4. Fix: IDLE counts the samples down from zero,
    wrapping through 511, so the counter resets to zero and its flops keep their names (155 cells, still
    28 flops).
58. **A `case` on a string in a bench task stopped vvp** ('%cmp/u operand width mismatch', seq_bench).
    Cause: Icarus 13 miscompiles a case whose items are string literals. Fix: the upset task picks its
    flop by number.
59. **The upsets in END ran while the next test was still qualifying** (refresh.end_conv_en failed, back
    after 1000 edges). Cause: the bench waited for DONE alone, which the previous test had left high.
    Fix: it waits for END with DONE high.
60. **A CONV_EN dip on the OFF_SRC abort route passed the bench** (seq_bench on a copy whose END hop
    stopped the converter for one cycle). Cause: the exit check looked only for the first edge in normal
    mode. Fix: once normal mode is reached it must hold until STATE reads IDLE.

## Shorter top-level transients (psrr, startup)

61. **A shortened psrr run stopped with the time step too small at VIN** (tt, the deck with the settled
    state typed and the tone at 3.0 us and at 3.2 us: stopped 0.82 and 1.82 us into the tone; the same deck
    ran at ss_cold and ff_hot). Cause: not found. Fix: none yet; psrr keeps its 6 us settle.
62. **psrr at ss_cold not yet settled at the tone** (scratch run, flying capacitors typed at VIN/2 but EA
    left to the operating point, tone at 3.0 us: 0.96 us averages 1.07 mV apart). Cause: with VOUT held
    at 0.55 V the operating point leaves EA in the dead zone, while at ss_cold the source carries part of
    the load (EA 0.616 V); the step in EA rings through the compensation node for ~3 us. The same run at tt
    drifted through the dead zone (EA 0.46 to 0.51 V over 3 us). Fix, in a deck not yet landed (see 61):
    VOUT and EA typed per corner from settled runs (tt 0.5494 / 0.513 V, ss_cold 0.5483 / 0.616 V, ff_hot 0.5518 / 0.380 V).
63. **A 20 ns ceiling on the iq run's time step stopped it at 120 ns** ('timestep too small' at node vin,
    tt). Cause: not found. The clock's edges set most steps in these runs anyway: the modes run gave the
    same figures in the same time with a 10 ns ceiling as with 2 ns (98 and 94 s). Fix: none needed; the
    2 ns ceilings stay.
64. **Operating points of the iq run spent most of their time in gmin stepping that failed** (87 s to the
    first 20 ns at tt). Cause: both of ngspice's gmin stepping methods fail on cr_ip with the kit-cell
    sequencer, and source stepping then converges. Fix: the iq deck sets `gminsteps=0`, which goes to
    source stepping at once: the same solution within 1 uV, 15 s. Set for every bench, the same option
    halved the loop sweeps at tt (6.5 to 3.3 s, margins within 0.001 deg), but at ss_cold source stepping
    failed in 43 of the 180 mismatch runs of loop_src_sweep, loop_snk_sweep and ldo_dc
    (clean-clone run of 0b2b1a0), so it stays in the iq deck alone.

## Test-mode timing with the tester's lag and the domain load

65. **SNK settled 0.5 us later once the tester's 100 ns lag was in the modes bench** (938 ns at tt,
    1038 ns at ss_cold, against 576 and 687 ns). Cause: for 100 ns after SRC ends the tester still sinks
    1 mA with the source off, so VOUT dips 11 mV before the sink and the 0.5 mA source take over, and the
    recovery overshoots. Fix: SNK waits 110 cycles (2.2 us), more than twice 1038 ns plus the strobe's
    lead.
66. **The first re-derived counts left SNK and SRC a few ns short of 2x at ss_cold** (modes with
    105 cycles: settled for 1022 ns after 1038 ns of settling). Cause: the count was taken as twice the
    settling, but the strobe comes two cycles before the state ends. Fix: each count is twice the
    settling plus the strobe's 40 ns lead, rounded up with a cycle or two to spare (SRC 48, SNK 110).
67. **The sequencer bench's dead source gave 01 11 10 01 instead of its listed 01 01 11 01** (seq_bench
    after the new counts). Cause: with SNK 110 cycles long the tester's 0.5 mA lifts VOUT from the
    SRC droop back into the window before the SNK strobe. The model was right and the listed word old.
    Fix: the bench and the documents list 01 11 10 01; PASS stays 0.
68. **The sink_enable_net fault was not counted as caught by the sink loop bench** (clean-clone run of
    b918b81, restricted to two cores: faults 2 of 3). Cause: with the sink never enabled loop_snk finds no
    crossover, so pm_sink gets no value, and signoff's fault check counts only a row that goes from met to
    missed. Fix: the fault names vout_error_mismatch, whose sink-only point then reads +901 to +981 mV
    (ldo_dc at the three corners, 20 samples each, on a patched copy).

## Test-mode sequencer, third cut (qualified fall, DONE after the result)

69. **Three of the four states of a pulsed test passed a sequencer that dropped every strobe** (seq_bench
    on a copy whose strobe still waited for the synchronised TEST_EN, with a 1-period low in each state).
    The one failure was reported under SRC and named SNK. Cause: Icarus 13 loses what a task writes
    through an inout argument bound to an element of a string array, here inside a fork. Fix: each state's
    errors have a string of their own.
70. **A qualifying count left standing in a parked END passed the short-low cases** (seq_bench on a copy
    whose END parking condition left out the qualifying counter: end_low_1 passed with the count at 1 and
    the gate shut). Cause: the cases checked the outputs and that no flop moved, and the next opening of
    the gate clears the count on its first edge anyway. Fix: the quiet check requires both counters at
    zero, and every short pulse must run the gate for exactly its length plus three edges.

## Test-mode entry from normal mode

71. **SRC's 48 cycles fell short once SRC was entered from normal mode** (modes with the new entry,
    three corners: "inside the band for 284 ns only, after 636 ns of settling" at tt, 209 ns after 711 ns
    at ff_hot). Cause: the bench used to start in SRC with VOUT typed at 0.55 V and the 1 mA already on,
    so EA started from the operating point inside the dead zone (0.47 V at tt), and its 245, 428 and
    200 ns were a recovery from that start. The real entry starts with the sink carrying the converter's
    surplus and EA at the sink's level (0.39 V at tt, 0.35 V at ff_hot), and the load arrives 100 ns
    later, so EA crosses the whole dead zone while VOUT falls at about 110 mV/us. Fix: SRC waits 76
    cycles, twice 711 ns plus the strobe's lead with two cycles to spare.
72. **Per-corner .param lines inside .if blocks all took the last block's values** (scratch deck,
    ngspice 45). .ic lines in the same blocks were chosen correctly. Cause: not found. Fix:
    benches/normal_ic.inc chooses each level with a conditional expression on vdd.
73. **Flying capacitors typed at their running level slowed the normal-mode start** (scratch run, tt,
    1.2 us from the typed state, plates at 0.599 V). The cells start parked across VOUT, so the extra
    48 mV of each capacitor went into VOUT at once (+0.7 mV in the first period), and VOUT and the
    compensation node were still 0.05 and 0.5 mV off at 0.4 us. Fix: the top plates are typed at the
    settled VOUT and the bottom plates at 0, as the counter's reset leaves them. VOUT was then within
    0.01 mV of its settled level from 0.16 us on.
74. **The testmode bench's normal mode still moved when SRC started** (first tt run with the typed
    state: 80 ns averages stepping by 0.49 mV before SRC; scratch runs of the first 0.6 us gave 0.91 mV
    at ss_cold and 0.55 mV at ff_hot). Cause: d_cosim starts every sequencer output at 0, so the
    operating point is taken with SRC_EN and SNK_EN low, GN and the sink stage's supply node pulled off
    and VBP 20 mV low. When the reset's outputs arrive 0.3 ns in, the sink restarts from GN = 0.07 V,
    the stage's supply node kicks VBP through the current source's gate, and EA, moved by 24 mV,
    recovers through the compensation over 0.5 us. Fix: the deck types cr_ip's SRC_EN and SNK_EN nets
    at their IDLE level, so the operating point holds the LDO enabled. At ss_cold the averages then
    stepped by 0.003 mV.
75. **The sequencer bench failed its dead-source part once SRC waited 76 cycles** (seq_bench: word
    01 01 11 01 against the listed 01 11 10 01, and done_order on the same part). Cause: in the model
    the dead source lets VOUT fall for 1.52 µs instead of 0.96 µs, so the tester's 0.5 mA no longer lifts
    it back into the window before the SNK strobe, and OFF_SRC then ends inside the window. Fix: the
    bench and the documents list 01 01 11 01 again (note 67's word); PASS stays 0.

## Integration method and solver

76. **The trapezoidal method failed the convergence comparison on the pass devices' overlap**
    (load, method=trap against gear with halved step ceilings: 2.337 against 1.928 uA at tt, 3.764
    against 3.367 uA at ff_hot, where gear as landed is within 0.01 uA). Cause: a difference of method,
    not of step. Trap read the same overlap with its own ceilings halved (2.336 and 3.764 uA), and its
    efficiency sits 0.12-0.22 points below the halved-ceiling gear figure, while gear's efficiency
    falls with each halving towards a limit still about 0.1 point above trap's. Fix: gear kept, with
    KLU as the solver (doc/runs.md 5.1).
77. **KLU printed 'Warning: singular matrix' in the operating point** (check node xtop.xconv.xj.f0q,
    xtop.xconv.p1_0, a PSP noise node or the sequencer's clock nets; load at tt and ff_hot, modes at
    ff_hot, and at tt the model's node run, iq, testmode, loop_snk and samples of cmp_offset, ldo_dc and
    both loop sweeps). Cause: KLU reports a singular matrix in the first Newton iterations of the
    operating point or in its first gmin or source steps, where Sparse takes the same path without a
    message. The stepping then converges to the same state: the figures of every bench compared equal
    Sparse's to their printed digits, and the model's agree to five. Fix: none needed. The warning does
    not mark a failed run.

## Shorter top-level transients, second pass

78. **psrr at tt stopped with the time step too small at VIN when the tone started at 2.4 µs** (typed
    settled state, gear with Sparse or KLU: stopped at 3.22 µs, 0.82 µs into the tone, as in note 61;
    also with the deck's 0.2 ns step halved and with EA typed 13 mV lower). Cause: not found. The same
    deck with the tone at 2.44 µs ran at every corner, as did psrr_centre at its own supplies. Fix: the
    tone starts at 2.44 µs.
79. **Typed states keyed on the supply alone left psrr_centre unsettled at ss_cold and ff_hot**
    (0.994 and 0.249 mV between its 0.96 µs averages, against 0.24 mV), and the 2 µs eff run at
    ss_cold drifting (VOUT 0.5486 V rising to 0.5525 V before the sink took over). Cause: psrr_centre
    and eff run near 1.2 V at every corner, so a key on the supply gave the ss and ff processes the
    typical state, with EA in the dead zone instead of at the sink (ss, 0.457 V) or the source
    (ff, 0.539 V). Fix: benches/run_ic.inc keys the state on the process too, read from the kit's
    oxide factor, since no corner name reaches a deck.
80. **The eff bench's first efficiency from a typed state read 1 point low** (tt, 2 µs: 64.59 % against
    per-period figures of 65.25-65.29 % from 0.48 µs on). Cause: VOUT was settled at once, so the
    average began at the first period, while the converter's first periods out of park drew about
    20 % more input power. Fix: the average also waits until the per-period input power moves by
    less than 0.25 % a period. The same reading showed that the landed 3 µs runs had not settled:
    their per-period efficiency still moved by 0.2-0.4 points at the end (tt), and they read 0.3,
    0.7 and −0.3 points off the settled 65.26, 66.27 and 58.05 % (tt, ss_cold and ff_hot, the last
    two from 7 µs runs).
81. **The sink_enable_net fault's ldo_dc runs failed at ss_cold under KLU** (patched copy: 5 of 20
    operating points with the loop benches' typed guess, 8 of 20 without it: "Transient op failed,
    timestep too small"). Cause: KLU's gmin and source stepping fail where Sparse's succeed on that
    circuit, whose sink-only point has VOUT near 1.5 V. The fault is counted only on a row that goes
    from met to missed, so an unmeasured row would have let it pass. Fix: ldo_dc sets `.options
    sparse` and takes no guess, as landed: the patched copy then read +901 to +981 mV in all 60
    samples at the three corners.
82. **loop_snk_sweep failed 7 of its 20 operating points at ss_cold under KLU** (gear with KLU, the
    typed guess of benches/stopped_op.inc: "Transient op failed, timestep too small"). The same deck
    with Sparse solved all 60 samples at the three corners. Cause: as note 81, KLU's stepping fails
    on these converter-stopped operating points where Sparse's succeeds, and only tt had been run
    under KLU for the mismatch benches. Fix: the four loop decks set `.options sparse` after the
    configuration's KLU. Every transient bench was run under KLU at the three corners without a
    failed operating point.

## Load benches from a typed state (load, step)

83. **The plateaus before the load steps were still moving** (load and step as committed in 7fe1c60,
    three corners, method=gear with KLU). Judged by the post scripts' new check, VOUT moved 0.9-1.7 mV
    between the two halves of each settled window before the step, and the 0.5 mA averages sat 0.7-1.7 mV
    from the levels that 5 us runs settle to (load: 551.73 against 550.90 mV at tt, 547.12 against
    548.67 mV at ss_cold; step at tt: 552.47 against 550.75 mV). Cause: each run started with VOUT at
    0.55 V and EA left to the operating point inside the dead zone, so EA stepped to its settled level
    through C_c, and the compensation node's tail through R_z lasted longer than the plateau. The settled
    rule (0.5 mV a period) accepts such a tail. Fix: the decks start from the settled 0.5 mA state
    (benches/light_ic.inc, benches/edge_ic.inc), and the post scripts refuse a plateau before the step
    whose halves differ by 0.2 mV or more. The typed runs move 0.003-0.038 mV.
84. **The step deck's corners could not be told apart by the supply**, since it runs at 1.166 V at every
    corner, and `.param x = {temper}` stops ngspice with 'Undefined parameter [temper]'. Fix:
    benches/edge_ic.inc chooses its levels by the kit's oxide factor sg13g2_lv_nmos_toxo, which the MOS
    corner sections set to 1.04 (ss), 1.00 (tt) and 0.96 (ff).
85. **A 0.5 mA settling run at ff_hot and 1.166 V stopped with the time step too small at VIN** (scratch
    deck, 5 us from a guessed state, stopped at 4.02 us). Cause: not found, as in notes 61 and 63. The
    state was taken over the 0.96 us before 3.84 us, where it had settled, and the step deck ran to its
    end from the typed state at every corner. Fix: none needed yet.

## Operating-point guesses and shorter tones (third pass on CI's cost)

86. **The loop sweeps and ldo_dc spent their time in source stepping, not in a fixed cost a run**
    (clean-clone run of cff3f7c: source stepping in 10 of 20 loop_src_sweep, 7 of 20 loop_snk_sweep and
    18 of 20 ldo_dc runs at ss_cold, and in 2 runs at tt). Runs that converged at once took about 2 s,
    the others up to 26 s; loading the kit's models takes 0.2 s. Cause: the guess left out the Johnson
    counter's parked flip-flops, which are bistable; in loop_src_sweep's ss_cold sample 2 Newton failed
    from the guess and source stepping took 3,567 iterations (11.3 s). Fix: benches/stopped_op.inc types
    the parked counter (enable latch low, both flip-flops reset, clock gated off). The same operating
    point then took 14 iterations.
87. **The 1.5 mA source points and every sink point at ss_cold still failed Newton** (loop sweeps with
    the counter typed: 6 of 20 loop_src_sweep runs at 1.5 mA). Cause: ngspice starts every operating
    point from the nodesets, not from the last solution, and EA was guessed at its 0.25 mA source level
    (0.539 V) while it settles at 0.634 V at 1.5 mA and 0.37-0.44 V on the sink side. Fix: EA is guessed
    from the load, a + b * I by process and side, and each sweep sets its load with alterparam and reset.
    reset reloads the circuit. The mismatch draws stay the same, since all 120 sweep runs at the three
    corners give margins within 0.043 deg and crossovers within 0.5 % of cff3f7c's, sample by sample.
88. **ldo_dc went to gmin stepping in every run at tt and ff_hot** (first run with the guess). Cause:
    the bias and OTA levels were typed from ss_cold at 1.08 V; VBP sits 0.16 V (tt) and 0.33 V (ff_hot)
    higher at the corners' supplies. Fix: VBP is typed from VIN, and the bias, OTA and comparator tail
    levels by process. None of the 180 mismatch runs or 12 loop runs at the three corners steps now.
    gmin and source stepping had also left the test comparator's B latch at its metastable point
    (QB = QBB = 0.53 V) in some runs, which the loop figures do not see.
89. **psrr_centre at ff_hot was not settled before a tone at 1.04 µs** (0.398 mV between the two
    0.48 µs averages against 0.12 mV), while psrr ran at every corner with the tone there. Cause: at the
    centre VIN neither pass device conducts, so VOUT settles from the converter's first periods through
    Rout and the decap alone (about 0.5 µs), and it rose 0.7 mV in the first 160 ns. Fix: psrr_centre
    sets its own tone start, 1.84 µs, where the ff_hot averages differ by 0.057 mV.
90. **A psrr_centre run with shorter Thevenin plateaus stopped with the time step too small at VIN**
    (plateaus of 1.0 and 1.2 µs instead of 1.6 µs, tt: the centre VIN moved from 1.20160 to 1.20155 V
    and the run stopped at 2.68 µs, 0.84 µs into the tone, as in notes 61 and 78). The stop falls on a
    clock edge, after the step had been cut to ngspice's floor (1e-11 of the 1 ns ceiling) and Newton
    still failed there. The same deck ran past it with Sparse instead of KLU or with rshunt = 1e12,
    and failed again with itl4 = 40, so it is not the iteration limit. Cause: not found. Fix: the
    plateaus stay at 1.6 µs, whose centre VIN ran at every corner with the tone at 1.84 µs.
91. **The model bench's transistor efficiency read 0.5 points low** (tt, 2.5 µs: 64.76 % against the
    eff bench's 65.26 %). Cause: its average began where VOUT had settled, at the run's start, while the
    converter's first periods drew about 20 % more input power, as in note 80. Fix: the model bench
    takes its powers with the eff bench's rule (post.settled_powers), and reads 65.33 % from a 1.5 µs run.
