=============================
cumreg design review findings
=============================

1 Scope
=======

The plan was reviewed before any circuit existed (R1 to R12), its rejection and undershoot budgets a second
time (three cases), and the first transistor cut once it regulated at three corners (S1 to S4, items a to
f), the changed plan with the test mode once more (C1 to C8), the built specification (T1 to T7) and
the first landing of the fourth step (U1 to U5).
Each finding is listed below with the
run that covers it. Unless a row says otherwise, figures come
from ``signoff run signoff/cumreg.toml`` on the second cut, which simulates the drawn LDO core as its
extracted netlist and every other block as its schematic. Block benches (blk_*) are run with ``signoff sim``
and simulate the extracted core too; the crossing runs are ``make crossings`` (doc/runs.md). Corners are tt
(1.2 V, 27 °C), ss_cold (1.08 V, −20 °C) and ff_hot (1.32 V, 85 °C), and three figures separated by slashes
are in that order.

2 Findings on the plan
======================

The first table holds the findings on the plan, each with its fix and its covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - INV_N = NOR(EA, SNK_EN) holds GN low in normal use, so the sink never conducts and VOUT sits about
       80 mV high at ff_hot and light load.
     - high
     - INV_N = NOR(EA, SNK_ENB), with SNK_ENB made inside cr_skinv.
     - blk_skinv with SNK_EN high: GN follows EA, VM_N = 0.425 / 0.454 / 0.419 V. ldo_dc sink-only
       regulates over 20 mismatch samples at every corner (worst −5.5 mV). pm_sink 65.5° to 74.2°.
   * - R2
     - With the converter stopped VOUT is a second integrator; a zero at the running output pole leaves
       16° to 36° of phase margin, and a rail-gated triode R_z moves the zero fivefold.
     - high
     - Zero well below the lowest crossover; R_z now an rppd resistor, so k = gm1·R_z is a ratio of two
       rppd resistors (doc/sizing.md, section 3).
     - Zero at 0.26 to 0.39 MHz (hand figure from R_z and C_c at each corner's resistor and MIM section),
       crossover 1.25 to 5.0 MHz (blk_ldo, corners and crossings).
       pm_source 70.8° to 74.4°, pm_sink 65.5° to 74.2° at 0.5 and 1.5 mA. Mismatch rows at every corner
       at 0.25, 0.5 and 1.5 mA: source worst 68.4°, sink worst 56.3° (ss_cold, 20 samples).
   * - R3
     - With k ≈ 0.2 the dead-zone crossing takes about 1 µs and the tt undershoot reaches 62 to 64 mV.
     - medium
     - Gain moved into the OTA (k ≈ 10 with a linear R_z), converter Rout ≈ 50 Ω and C_node 9 nF bound the
       converter's own droop.
     - load: undershoot 13.2 / 6.2 / 5.2 mV, crossing 225 ns at tt and 19 ns at ss_cold (the source already
       conducts); at ff_hot the converter carries 1.5 mA alone. modes: state settling 192 to 687 ns, from
       which the sequencer's counts will be set (the sequencer is open, signoff/pending).
   * - R4
     - The rejection budget used \|T\| and left out the source device's own VIN path: 9 to 11 dB.
     - high
     - Budget with \|1 + T\| and both paths; C_node raised for the case where no device conducts (S1).
     - psrr 15.6 / 26.6 / 32.6 dB. \|1 + T(1 MHz)\| 5.0 to 14.6 dB with the converter stopped (blk_ldo).
       dGP/dVIN (1.11) was measured on the first cut only and not repeated.
   * - R5
     - The psrr bench's drift rule can never be met while the tone runs, so no figure is printed.
     - medium
     - Settle with the tone off (two 2 µs averages agree), tone on, skip 1 µs, one 2 µs window.
     - psrr and psrr_centre print psrr_db at every corner; post.py refuses a tone that does not start where
       it is told (tests/test_post.py).
   * - R6
     - EA's rest level follows VTN while CMOS inverter thresholds follow VIN, so at ff_hot the source
       threshold nears the OTA's ceiling.
     - high
     - Current-starved inverters whose thresholds follow VTN.
     - blk_ldo at the four ends of VIN and process (extracted core): source at 2 mA within −2.0 to −3.5 mV;
       sink at 3 mA within +2.8 to +3.8 mV where it reaches 3 mA (tt and both ff ends). At the ss ends it
       reaches 2.39 and 2.77 mA against the 1.9 mA surplus the converter can push.
   * - R7
     - A transmission-gate mux starves the comparator's inputs at ss_cold: a good part 15 to 20 mV inside the
       window reads outside.
     - high
     - Two StrongARMs, each wired to its own window pin, each gate behind its own RC.
     - blk_tcmp, FB 10 mV inside each edge, strobed as the sequencer will: r7_ok = 1 at every corner and the
       six crossings; decision 4.46 ns at ss_cold.
   * - R8
     - A NAND SR latch on a PMOS-input StrongARM loses the verdict on every reset, so PASS is never 1.
     - high
     - Each StrongARM output drives an inverter, and a NAND SR latch sits behind the two inverters (the
       inverters sit high in reset, so the latch holds).
     - blk_tcmp hold_ok = 1 at every corner and crossing; modes and testmode (sequencer co-simulated)
       latch 11 11 10 01 at every corner.
   * - R9
     - A long-L inverter at a few µA puts its output pole at 2 to 4 MHz, at crossover.
     - high
     - Low-gain stages diode-loaded by copies of the pass devices.
     - GP pole 43.9 to 55.6 MHz, GN pole 29.6 to 32.6 MHz at 0.25 mA (blk_ldo, four ends). The GN pole
       misses the 30 MHz budget by 0.4 MHz at ss, −20 °C, 1.32 V (signoff/pending). iq 61.1 µA at tt on
       cr_ip (55.5 µA on cr_top).
   * - R10
     - cr_top had no FB port, yet the loop benches break the loop at FB.
     - medium
     - FB is a port of cr_top and of the core.
     - loop_src and loop_snk break the loop between VOUT and FB on cr_top unmodified.
   * - R11
     - A 50 µs ramp, a 20 µs iq run and a transistor sequencer would each exceed the run limit.
     - medium
     - Clock gated at the counter's input; iq from .ic over a 2 µs window; the sequencer by d_cosim in
       testmode and as kit-cell transistors only in iq, which starts in END by .ic; the start-up bench
       starts the clock once VIN is up.
     - CI wall and CPU time are printed by .ci/run. A converter transient costs 40 to 60 s of one thread
       per simulated µs, testmode 9 to 10 minutes a corner and iq 17 minutes, so the 4-minute target
       per transient and the CI budget stay open (signoff/pending).
   * - R12
     - The efficiency budget left out the flying capacitors' plate losses.
     - medium
     - Plate parasitics in cr_sc_cell and the corner's MIM in every run.
     - eff at 1.2 V: 65.6 / 67.0 / 57.7 %; the stretch row (60 % at tt) is met.
   * - 2-1
     - With the converter centred in the dead zone only Rout·C_node filters the tone.
     - high
     - Superseded by S1.
     - psrr_centre (S1).
   * - 2-2
     - The worst step starts with 0.5 mA on the sink edge (about 1.166 V).
     - medium
     - k ≈ 10 and 9 nF of C_node.
     - step at 1.166 V: undershoot 15.7 / 13.4 / 15.5 mV.
   * - 2-3
     - The test pattern passes a leaking sink and a BELOW_HI stuck at 1.
     - medium
     - OFF_SRC state (both off, 0.1 mA sourced, verdict 10) after SNK; WORD of 8 bits.
     - modes latches 10 in OFF_SRC at every corner. The sequencer that runs it is open.

3 Findings on the first cut
===========================

The second table holds the findings on the first transistor cut, with the smaller items a to f.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - At the VIN where the converter alone carries 1 mA neither pass device conducts: 11.6 dB at tt,
       1.202 V, and OTA mismatch puts parts there at exactly 1.2 V.
     - high
     - C_node from 5.4 to 9.0 nF (decap 8.4 nF at tt). Cost: 0.32 mm² more gate area, decap leakage
       2.5 µA at tt and 11.1 µA at ff_hot (from 1.4 and 6.4 µA); no change to overlap or to the
       inverters' current.
     - psrr_centre estimates the centre at each corner from the converter's Thevenin source at the
       corner's supply (VIN 1.2016 / 1.2001 / 1.2116 V) and gives 15.3 / 16.2 / 16.6 dB; project row
       psrr_centre at every corner. At ss_cold the estimate lies above the dead zone, where the sink
       still conducts.
   * - S2
     - The sink's copy device (0.15 × 0.13 µm, σ(VT) ≈ 28 mV) sets the loop gain and the GN pole: 33.3°
       in the worst of 30 samples at ss_cold.
     - high
     - Copies of 1 µm (MN, 1:90) and 0.5 µm (MP, 1:120) at the pass devices' L, beside their pass
       devices in the layout; INV_N's current 40 µA.
     - Project rows pm_source_mismatch and pm_sink_mismatch, 20 samples at every corner, each sample at
       0.25, 0.5 and 1.5 mA: worst 68.4° and 56.3°. Crossing ff, −20 °C, 1.32 V, cap wcs: sink reach
       3.0 mA against 1.9 mA of surplus.
   * - S3
     - The triode R_z saturates near 2 µA, so the 0.7 V EA jump counted on does not exist.
     - medium
     - R_z is rppd and linear over the whole swing; the crossing analysis is rewritten in doc/sizing.md
       (section 3).
     - modes (converter stopped, SRC → SNK → OFF_SRC → OFF with the tester's loads): settling 192 to 422 ns
       (SRC) and 566 to 687 ns (SNK); in the both-off states VOUT leaves the window by 10 mV after 2.97 to
       3.65 µs (OFF_SRC) and 1.81 to 1.99 µs (OFF).
   * - S4
     - The offset bench measured hysteresis: strobes every 20 ns into 22 ns filters, FB through 1 kΩ, only
       one comparator judged; at ff_hot 5 of 30 samples gave no figure.
     - medium
     - One strobe per settled level (≥ 11 τ) in a bisection kept in one sample, FB stiff, both comparators.
       The history dependence (0.2 to 0.35 mV) came from the latch loading the StrongARM outputs and is
       removed by the output inverters (R8).
     - cmp_offset, 30 samples at every corner: σ 2.05 / 1.20 / 4.26 mV (LO) and 1.93 / 0.95 / 4.62 mV
       (HI); every sample gave a figure. The 3 mV budget is missed at ff_hot (signoff/pending).
   * - a
     - At no load with the converter stopped the loop gain falls tenfold; VOUT might ring or limit-cycle.
     - medium
     - None needed.
     - noload: VOUT peak-to-peak 0.010 / 0.054 / 0.001 mV over the last 2 µs after a 50 µA kick; at tt it
       rings with a 4 µs period and decays 3.4 times each half-cycle; no corner limit-cycles.
   * - b
     - Power-up with the converter running was never simulated.
     - medium
     - None needed.
     - startup_run (1 µs ramp, converter running from the start): 0.11 / 0.00 / 0.16 µs.
   * - c
     - In the both-off test states nothing holds VOUT.
     - medium
     - Each both-off dwell is bounded by the sequencer's count (doc/testmode.md).
     - modes: VOUT stays within 0.34 to 0.63 V over dwells of twice the exit times.
   * - d
     - Efficiency off the 1.2 V, 1 mA point was unrecorded.
     - low
     - Recorded.
     - eff_load at tt, VIN 1.08 / 1.2 / 1.32 V and 0.5 / 1.0 / 1.5 mA (doc/runs.md).
   * - e
     - The kit prints vmax warnings for cr_bias's rppd at ss_cold.
     - low
     - None needed: the model's vmax is its default of 9.9e9 V, so the warning marks a Newton iterate far
       from any solution while the bias loop leaves its zero-current state (doc/notes.md, 29).
     - A .nodeset near the solution removes the warning and gives the same operating point (67 mV across
       the resistor), scratch run of the core.
   * - f
     - The plot script imports matplotlib, which nothing installed.
     - low
     - ``make plots`` installs it first.
     - ``make plots``.

4 Changes to the plan in the second cut
=======================================

The repairs above change the plan in the ways listed below. They have been checked by the runs named in
the tables, and section 5 holds their review.

- R_z is an rppd resistor, so cr_bias no longer makes VBZ and cr_ldo_core and cr_bias lose that port.
- The pass devices' sources have their own pins, VINP and VSSP, on bars apart from the core's rings; cr_top
  straps each to its rail through 0.5 Ω, across which the benches read the pass currents.
- C_node is 9 nF (decap 8.4 nF at tt) instead of about 2.6 nF in the first budget.
- The copy devices run at 1:120 (MP) and 1:90 (MN), and INV_N's source carries 40 µA, so the core's
  quiescent current is about 54 µA at tt against the first budget's 50 µA for the whole regulator.
- The test comparator's latches hang off an inverter on each StrongARM output and are NAND SR latches.

5 Findings on the changed plan
==============================

The changes of section 4, the test mode as built (doc/testmode.md) and the plan for the test mode on
transistors and the quiescent row were reviewed once more, from the specification, the first plan and a
list of the changes only. The third table holds that review's findings. The cases it worked and found
sound are the both-off excursions at the planned counts (0.40 to 0.63 V at every corner), the leak
thresholds of OFF_SRC and OFF (about 0.07 and 0.09 mA), a good part's word and the dead-sink and stuck-at
words at every corner, the strobe and latch timing against a 4.5 ns decision, TEST_EN falling at every
point of the sequence, reset in a test and a second test, the quiescent sum (62 to 66 µA), the
rejection near the dead zone (15.4 / 15.8 / 16.6 dB), start-up into 9 nF and the sink's reach
against the largest surplus.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - Every verdict assumes that the tester's current is the only load on VOUT. With the always-on
       domain drawing 0.5 mA in test, OFF_SRC at ff_hot ends at 0.23 V, so a good part reads
       11 11 01 01 and fails; SNK's 0.5 mA is cancelled, so a dead sink passes.
     - high
     - A condition of use: during TEST_EN the domain is held off VOUT or draws less than 20 µA
       (datasheet section 6, doc/testmode.md section 1). OFF_SRC at ff_hot rises by 85 µA into
       9.4 nF, so about 35 µA is the most that still gives a good part's word.
     - testmode carries a 20 µA sink for the quiet domain in every state, at every corner.
   * - C2
     - The tester's load must follow STATE. A load that lags by more than about 0.5 µs leaves VOUT
       below the window at the SNK strobe (0.51 µs at ff_hot), and a bench with 1 ns edges cannot
       show it.
     - medium
     - The tester must switch within 100 ns of a change of STATE (datasheet section 6).
     - testmode applies each load 100 ns after STATE changes, at every corner.
   * - C3
     - The comparator's offset σ at ff_hot is 4.3 / 4.6 mV against its 3 mV budget. With the plan's
       accuracy budget (11 mV systematic, 6 mV OTA 3σ) and a 3σ offset of 13.8 mV, SRC and SNK would
       need 26 mV of a 25 mV half window.
     - medium
     - None in the circuit: the locked row (σ ≤ 6 mV) holds, and the LDO's measured regulation point
       is within −5.5 to +3.9 mV over 20 mismatch samples at every corner, so the window keeps
       25 − 5.5 − 13.8 = 5.7 mV. The budget stays unmet in signoff/pending (cmp_offset_ff_hot).
     - cmp_offset_corners and cmp_offset_hi (30 samples, three corners); vout_error_mismatch_corners
       (ldo_dc, 20 samples, three corners).
   * - C4
     - The sequencer bench's regulator model had no memory from state to state, so two of its faulty
       parts gave words that the circuit would not: a 0.4 mA sink leak reads 11 11 01 01 (not
       11 11 11 01) and a dead source 01 01 11 01 (not 01 11 10 01).
     - low
     - The model integrates the tester's current into 9 nF and lets each enabled device pull only
       towards 0.55 V, so each state starts where the last one ended.
     - seq_bench: the two parts give the corrected words and PASS = 0; failures = 0.
   * - C5
     - "PASS set when WORD = 11 11 10 01" read literally compares a WORD whose OFF pair is not stored
       yet, so a good part would fail.
     - low
     - The document now says that PASS compares the six stored bits with the OFF pair taken on the
       same edge, as the RTL does.
     - seq_bench's good part (PASS = 1) and testmode (pass = 1 at every corner).
   * - C6
     - An iq run with the clock held still measures a state that the product never sits in, and
       leaves out the gated clock; each 1 mV of VOUT drift over the 2 µs window adds 4.5 µA.
     - low
     - The iq run starts with the sequencer's flip-flops set to END (converter stopped, both devices
       enabled, clock gated) and the clock running; post.py iq refuses a window across which VOUT
       moves.
     - iq on cr_ip with the sequencer as kit-cell transistors: 61.1 µA at tt, VOUT moves 0.10 mV
       over the window.
   * - C7
     - OFF's count was set from an exit time measured after a 7 µs OFF_SRC; after the sequencer's
       7.3 µs OFF_SRC, OFF needs 2.04 µs at ss_cold, so twice that is 4.08 µs against 4.0 µs.
     - low
     - OFF waits 205 cycles (4.1 µs).
     - seq_bench checks the 205-cycle dwell; testmode's OFF verdict 01 at every corner.
   * - C8
     - 8.4 nF of gate at about 11.6 fF/µm² needs over 0.72 mm², not the area under the 0.27 mm² MIM
       array that the first plan gave the decap.
     - low
     - Restated: cr_decap is 0.75 mm² of PMOS gate, more than the flying capacitors' 0.27 mm², so it
       cannot sit under them (doc/sizing.md section 2). Its leakage is measured on the cell itself
       (blk_decap: 2.5 / 0.6 / 11.1 µA).
     - blk_decap; decap_leakage_ff_hot stays in signoff/pending.

6 Findings on the built specification
=====================================

The regulator as signed off was read once more, with its curve runs, one model bench run and the model swept
over load, line and converter strength. T1 and T2 concern the whole project and T3 to T7 the sequencer. The
fourth table holds the findings and the runs that cover them. The test-mode figures come from ``signoff sim
signoff/cumreg.toml testmode`` and ``modes`` at the three corners on the extracted LDO core, and the
sequencer's from its Icarus bench.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - T1
     - Efficiency away from 1 mA and 1.2 V: 0.5 mA gives 31.8 / 35.3 / 16.6 % at 1.08 / 1.2 / 1.32 V and
       1.5 mA at 1.08 V 42.2 % (curve runs, tt), because the converter always runs at full strength and
       the LDO spends the difference.
     - high
     - Open. The automatic strength mode is the next step of the plan; until it is built the 45 % figure
       holds at 1 mA and 1.2 V only, as the datasheet's curves say.
     - None yet (doc/runs.md section 3 holds the fixed-strength curves).
   * - T2
     - CI on a two-core machine: a clean clone of the signed-off commit took 104 minutes and 197 CPU-minutes
       restricted to two cores on one machine, 16 minutes inside CI's limit.
     - high
     - The iq run's operating point skips ngspice's failing gmin stepping; the tester's OFF_SRC current is
       0.25 mA and every dwell is re-derived, so the test runs 499 cycles instead of 708; psrr and
       psrr_centre judge their settling on 0.96 µs averages (the same 0.25 mV/µs) and start the tone at
       4.5 µs; the load bench's plateaus are 2 µs; the running start-up ends 1 µs sooner and the long
       start-up ramp steps coarser where nothing switches; the sink_enable_net fault is caught by ldo_dc's sink-only point instead of three test-mode
       runs.
       That run still took 96 minutes and 185 CPU-minutes on two cores, 6 % less CPU than before, not
       half. The rest of the work is U4 in section 7.
     - The two-core clean-clone run of b918b81 and the eight-core one of dce9e64 (the same benches) in
       doc/runs.md section 5.
   * - T3
     - In IDLE the sequencer's clock gate is closed, so an upset flop or a glitched reset leaves CONV_EN,
       SRC_EN or SNK_EN wrong until the next test.
     - high
     - The gate also opens in IDLE and END while any held output or the counter differs from its parked
       value.
     - seq_bench's refresh cases: each enable and the strobe forced wrong in IDLE and in END recover
       within a few cycles.
   * - T4
     - A 12 ns glitch on TEST_EN starts SRC for a cycle and clears the kept DONE, PASS and WORD.
     - high
     - TEST_EN must be read high on 17 clock edges in a row before SRC starts, so no pulse shorter than
       16 periods can start a test.
     - seq_bench: pulses of 1, 15 and 16 periods after a good test change nothing, one of 17 periods
       starts the test.
   * - T5
     - Normal mode after the test was printed but not judged on transistors (0.3 µs after release, at
       20 µA).
     - medium
     - The testmode bench loads 1 mA 100 ns after TEST_EN falls and holds it 1.2 µs; the worst 80 ns
       average of the last 0.48 µs is judged against ±25 mV.
     - Project row testmode_normal at every corner; seq_bench's release_at_done and abort cases in every
       state.
   * - T6
     - The counts had 1.5 to 1.8 times their states' settling once the tester's 100 ns lag and the 20 µA
       domain load were counted.
     - medium
     - Both are in the modes bench and in the sequencer bench's regulator model; the counts are twice the
       worst settling or window exit of the three corners plus the strobe's lead: 48, 110, 136 and 205
       cycles.
     - modes at every corner (its dwells are the counts, and its post script refuses a state that stays
       settled for less time than it took to settle); the derivation in the datasheet, section 6.
   * - T7
     - STATE is binary and passes through 000, 111 or 101 between states.
     - medium
     - STATE is Gray-coded around IDLE, SRC, SNK, OFF_SRC, OFF and END; aborts pass through unloaded
       codes (EXIT, EXIT_OFF_SRC) so that every change is one bit.
     - seq_bench's state_steps check on every transition the bench makes, every route taken.

7 Findings on the test mode's repairs and CI's cost
===================================================

The first landing of the fourth step was read again with one scratch Icarus run of a copy of the
sequencer's bench and the profile of a top-level transient. U1 to U3 and U5 concern the test mode and U4
CI's cost. The sequencer's figures come from its Icarus bench (``signoff sim signoff/cumreg.toml
seq_bench``), and the test-mode figures from ``signoff sim signoff/cumreg.toml testmode modes --corner
tt,ss_cold,ff_hot`` on the extracted LDO core with every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - U1
     - A single low sample of TEST_EN undoes a test. A 12 ns glitch in END returns the sequencer to
       IDLE, and with TEST_EN high again the test reruns and clears DONE, PASS and WORD. Mid-test one
       low sample aborts.
     - high
     - TEST_EN's fall is qualified as its rise: one counter counts the samples in a row that differ
       from the level the state stands for, and the 17th starts a test, aborts a test state or returns
       END to IDLE. A new test needs a qualified low first. The converter now restarts 360 ns after
       TEST_EN falls.
     - seq_bench: low pulses of 1 and 15 periods and the longest unqualified one in SRC, SNK, OFF_SRC
       and OFF (low_1, low_15, low_longest), the same in END followed by a re-rise that starts nothing
       (end_low_*), a qualified low in END that keeps DONE, PASS and WORD (end_low_exact), and the
       aborts in every state: failures 0, unknown outputs 0. testmode: restore 360 ns, PASS 1 at every
       corner.
   * - U2
     - DONE, PASS and WORD are written on the same edge through separate paths, so a tester can read
       DONE = 1 with PASS still 0.
     - high
     - PASS and WORD[1:0] are stored on the edge into END and DONE rises one clock later. DONE falls on
       entering SRC, one edge before PASS and WORD clear.
     - seq_bench's done_order (whenever DONE is high, PASS and WORD have held their final values for a
       clock) and done_edge (samples one clock either side of DONE's edge). testmode: DONE 20 ns after
       PASS and WORD[0] at every corner.
   * - U3
     - SRC's 48 cycles rested on a recovery from a typed start, not on SRC's entry from normal mode,
       where the sink carries the converter's surplus and EA must cross the whole dead zone.
     - high
     - The modes bench starts in a settled normal mode (typed per corner, benches/normal_ic.inc) and
       enters SRC as the sequencer does, with the tester's 1 mA 100 ns late. SRC settles in 636 / 0 /
       711 ns, so SRC waits 76 cycles. SNK, OFF_SRC and OFF keep 110, 136 and 205. The sequencer
       bench's model takes the new settling times.
     - modes at every corner with the dwells at the counts (its post script refuses a state that stays
       settled for less time than it took to settle): word_ok 1. testmode enters SRC from the same
       normal mode (80 ns averages step by at most 0.009 mV before SRC): PASS 1, word 11 11 10 01,
       output error after the release +2.7 / +3.1 / +8.1 mV.
   * - U4
     - CI on two cores took 96 minutes and 185 CPU-minutes, over its 75-minute aim.
     - high
     - Gear with KLU chosen by a convergence comparison at three corners (trapezoidal integration
       fails it on the pass devices' overlap and efficiency). psrr, psrr_centre and eff start from a
       settled state typed per process and supply, and the efficiency average waits for the input power
       to settle. The load and step decks start from a settled 0.5 mA state. The two-core clean-clone
       run of cff3f7c still took 82 minutes. Third pass: the loop and ldo_dc operating points converge
       at once from a guess that types the Johnson counter's parked flip-flops, guesses EA from the load
       and types the bias levels by process (notes 86 to 88); the psrr tone starts at 1.04 µs and
       psrr_centre's at 1.84 µs; the comparator bisection takes 9 steps; the model bench's transistor
       run lasts 1.5 µs.
     - The method comparison (doc/runs.md section 5.1) and the two-core clean-clone run of 5ccf5a4:
       3617 s (60 minutes) and 116 CPU-minutes, SIGNOFF PASS for both configurations, none of its 192
       loop and ldo_dc runs stepping (sections 5 and 5.3).
   * - U5
     - doc/testmode.md and benches/iq.sp spoke of 708 and 705 cycles and a 14 µs sequence.
     - low
     - Restated from the present sequence: 527 dwell cycles, DONE on the 547th edge after TEST_EN.
     - Reading the documents.
