# cumreg — a 0.55 V near-threshold supply on IHP SG13G2

cumreg supplies 0.55 V ±25 mV at 0.5 to 1.5 mA to the always-on management and link-monitor logic of an
optical-link transceiver. It runs from the 1.2 V core rail (1.08 to 1.32 V) at −20 to 85 °C. A four-phase
2:1 switched-capacitor converter carries the load, and a resistorless push-pull LDO in parallel on VOUT
trims the output. The LDO's error amplifier drives a PMOS source device and an NMOS sink device through two
inverters with skewed thresholds, which leave a dead zone so that the two never conduct together. Two
StrongARM comparators on FB and a SystemVerilog sequencer give a production test mode, which steps the LDO
through source-only, sink-only and both-off states and latches the window verdicts into a pass/fail word.

```
 VIN ──┬──────────────────────────────┬──────────────────────────┬─────────────┐
       │ cr_conv (level)               │ cr_ldo_core (drawn)       │ cr_bias     │
 CLK ──┤ gate(CONV_EN) ► cr_johnson    │ FB ► OTA ─EA─┬─INV_P─GP─► MP (VINP→VOUT)
 50MHz │ ─Q0/90/180/270► 4× cr_nov     │ VREF►  R_z+C_c│          │
       │ ─P1,P1B,P2,P2B► 4× cr_sc_cell │ (rppd, MIM)  └─INV_N─GN─► MN (VOUT→VSSP)
       │        (Cfly 4×100 pF MIM)    │ SRC_EN: GP=VIN, SNK_EN: GN=VSS     VBP ◄──┘
 VOUT ─┴──────────┴───────────────────┴──── cr_decap (PMOS, 8.4 nF) ── 200 pF + load
 FB ──► cr_tcmp: StrongARM (FB vs VWIN_LO) ► ABOVE_LO;  StrongARM (VWIN_HI vs FB) ► BELOW_HI
 cr_testseq: TEST_EN ► CONV_EN, SRC_EN, SNK_EN, CLK_CMP (kit buffers);  ► STATE, DONE, PASS, WORD[7:0]
```

Every analog block is a hand-written SPICE subcircuit under cells/, one block a file, simulated with
junction areas and estimated wire loads. The LDO core (OTA, inverter pair, pass devices) is drawn by
layout/cr_ldo_core.py from the kit's PCells (108.8 × 59.2 µm), passes the kit's DRC and LVS, and every
top-level bench simulates its extracted netlist. The sequencer (rtl/cr_testseq.sv) has a self-checking
Icarus bench and goes through the kit's OpenROAD flow. cr_ip, the deliverable level, joins cr_top and the
sequencer through kit-cell buffers. A Python model (model/) takes its parameters from block runs. The
datasheet is doc/datasheet.md.

## Results

The figures below come from the `signoff run signoff/cumreg.toml` of `.ci/run` on a clean clone of commit
5ccf5a4 restricted to two cores (the benches, decks and logic are the same in the commits after it). The
LDO core is its extracted layout and every other block its schematic. Corners are tt (1.2 V, 27 °C), ss_cold
(ss, 1.08 V, −20 °C) and ff_hot (ff, 1.32 V, 85 °C).

| Row (bench.figure) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error, worst of 0.5/1.0/1.5 mA (load.vout_err_mv) | ±25 mV | −2.4 | −3.7 | +2.1 |
| Regulation point, LDO alone, 20 mismatch samples (ldo_dc.vout_err_mv) | ±25 mV | −5.1 … +3.3 | −5.5 … +2.9 | −4.9 … +3.9 |
| Ripple at 1 mA (load.ripple_mv) | ≤ 30 mV | 3.3 | 2.5 | 3.8 |
| Undershoot, 0.5 → 1.5 mA in 1 ns (load.undershoot_mv) | ≤ 60 mV | 12.7 | 7.2 | 4.7 |
| Rejection, 20 mV at 1 MHz, 1 mA (psrr.psrr_db) | ≥ 12 dB | 15.6 | 26.6 | 32.6 |
| — near the dead zone (psrr_centre.psrr_db, project row) | ≥ 12 dB | 15.3 | 16.2 | 16.6 |
| Efficiency at 1 mA, VIN 1.2 V (eff.eff_pct) | ≥ 45 % (stretch 60 % at tt) | 65.3 | 66.3 | 58.1 |
| Input current, no load, converter stopped, on cr_ip (iq.iin_ua) | ≤ 80 µA at tt | 61.1 | | |
| Test-comparator offset σ, 30 samples, LO / HI (cmp_offset, schematic) | ≤ 6 mV | 2.03 / 1.94 | 1.20 / 0.94 | 4.26 / 4.63 |
| Model's ripple against the transistors (model.ripple_err_pct) | within 25 % | 0.11 | 10.3 | 12.9 |
| Phase margin, source / sink, converter stopped (loop_src, loop_snk) | ≥ 45° | 71.7 / 65.8 | 73.4 / 68.3 | 70.8 / 65.5 |
| — 0.25 to 1.5 mA, 20 mismatch samples (loop_*_sweep, project rows) | ≥ 45° | 69.2 / 57.4 | 71.6 / 56.4 | 68.4 / 60.2 |
| Start-up, 1 µs and 50 µs ramps (startup.t_settle_us) | ≤ 20 µs | 0.36 | 0.00 | 0.46 |
| Production test on cr_ip, sequencer co-simulated (testmode.pass) | 1 | 1 | 1 | 1 |
| — output at 1 mA after the test ends (testmode.vout_normal_err_mv, project row) | ±25 mV | +2.7 | +3.1 | +8.1 |
| Sequencer bench failures, unknown outputs after reset (seq_bench) | 0, 0 | 0, 0 | | |
| Sequencer layout: setup / hold slack (ns), violations (flow) | ≥ 0, ≥ 0, 0 | 9.46 / 0.103, 0 | | |

The row near the dead zone runs at VIN 1.2016 / 1.2001 / 1.2116 V, estimated from the converter's Thevenin
source at the corner's supply. At ss_cold the sink still conducts at this VIN, so this figure is not the
dead-zone rejection, which is not measured there.

The other project rows (the sink-edge undershoot, start-up with the converter running, no-load quiet output,
the test-mode states on cr_top and the output after the test ends) are met at every corner too
(doc/datasheet.md sections 4 and 6). That run ended SIGNOFF PASS for both configurations, with 30 of 30 rows
and 3 of 3 faults. On two cores (`taskset -c 0,1`, nothing else on those cores) it took 3617 s (60 minutes)
and 116 CPU-minutes, within the 75 minutes that CI aims at. The two-core runs before it took 4945 s and 160
CPU-minutes (cff3f7c) and 5785 s and 185 CPU-minutes (b918b81). The last code commit, 9839895, took 3578 s
and 115 CPU-minutes on two cores. On two cores of a slower machine the same decks took 119 and 121 minutes,
at CI's 120-minute stop (doc/runs.md section 5; signoff/pending, ci_cost). On eight cores a clean clone of
5ccf5a4 took 1083 s (18 minutes) and 122 CPU-minutes (doc/runs.md section 5). The drawn core alone
(`signoff run signoff/cr_ldo_core.toml`) ends SIGNOFF PASS.

CI prints signoff/pending, which holds the budgets of the design that no row gates and the
efficiency away from 1 mA and 1.2 V that the next step addresses (doc/datasheet.md section 9).

![load step at tt](doc/load_tt.png)

## Set-up and use

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), KLayout, Icarus Verilog 13, Yosys with
read_slang, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3 with numpy, and
pytest. Two commands do the set-up and the main work on a fresh machine:

    make main     # set-up, the LDO core's layout, then the load bench on the whole regulator at tt
    make test     # set-up, then the tests (pytest)

`make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner, `make layout` builds the core's GDS,
`make seq_bench` and `make flow` run the sequencer's bench and its layout, `make model_bench` and
`make model` run the model, `make signoff` runs `signoff run` on both configurations, `make curves`,
`make ripple_phases` and `make crossings` make the records outside CI, and `make ci` runs what CI runs
(`.ci/run`).

Only **SIGNOFF PASS**, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints; it is not a sign-off.

## Layout of the project

The folders hold what the table below says.

| folder | contents |
|---|---|
| cells/ | one block a file: cr_sc_cell, cr_nov, cr_johnson, cr_conv (level), cr_bias, cr_ota, cr_skinv, cr_pass, cr_ldo_core, cr_tcmp, cr_decap, cr_top (level), cr_ip (level) |
| layout/ | cr_ldo_core.py, the LDO core drawn from the kit's PCells |
| rtl/, tb/ | the test-mode sequencer and its self-checking Icarus bench |
| flow/ | the sequencer through the kit's OpenROAD flow, its timing script, and the kit-cell netlist writer |
| model/ | the regulator's model, with `python3 -m model` |
| benches/ | plain ngspice decks, the bench around cr_top (top_bench.inc) and the sequencer's co-simulation view |
| measure/ | the benches' Python, run from the project's root as `python3 -m measure.NAME`: runner.py (signoff's environment, ngspice runs, the netlist check), waveform.py (the waveform measurements), post.py (the deck benches' figures), the command benches (model_bench, psrr_centre, seq_bench) and seq_state.py |
| sizing/ | gen_tables.py draws the gm/ID, switch and inverter tables (sizing/tables/, generated, committed); tables.py reads them |
| signoff/ | cumreg.toml and cr_ldo_core.toml with their locked limits files, pending, and crossings/ (corners for runs outside CI) |
| tests/ | pytest; cases/ holds the inputs the project wrote, faults/ the planted faults |
| doc/ | datasheet.md, sizing.md, testmode.md, design_review.rst, notes.md (design failures), runs.md (runs outside CI), plots.py and the PNGs |
