# cumreg — a 0.55 V near-threshold supply on IHP SG13G2

cumreg is a hybrid regulator IP for the always-on management and link-monitor logic of an optical-link
transceiver. It takes the 1.2 V core rail (1.08–1.32 V, −20…85 °C) and holds 0.55 V ±25 mV at 0.5–1.5 mA. A
four-phase 2:1 switched-capacitor converter carries the load; a resistorless push-pull LDO runs beside it, in
parallel on VOUT, and trims the output: its error amplifier drives a PMOS source device and an NMOS sink
device through two inverters with skewed thresholds, which leave a dead zone so that the two are never on
together. A StrongARM window comparator gives a production test mode.

```
 VIN ──┬──────────────────────────────┬────────────────────────┬────────────┐
       │ cr_conv (level)               │ cr_ldo_core (leaf)      │ cr_bias    │
 CLK ──┤ gate(CONV_EN) ► cr_johnson    │ FB ► OTA ─EA─┬─INV_P─GP─► MP (VIN→VOUT)
 50MHz │ ─Q0/90/180/270► 4× cr_nov     │ VREF►  R_z+C_c│         │
       │ ─P1,P1B,P2,P2B► 4× cr_sc_cell │              └─INV_N─GN─► MN (VOUT→VSS)
       │        (Cfly 4×100 pF MIM)    │ SRC_EN: GP=VIN, SNK_EN: GN=VSS  VBP,VBZ ◄┘
 VOUT ─┴──────────┴───────────────────┴──── cr_decap (PMOS, ~4.8 nF) ── bench 200 pF + load
 FB ──► cr_tcmp: StrongARM (FB vs VWIN_LO) ► ABOVE_LO;  StrongARM (VWIN_HI vs FB) ► BELOW_HI
```

This is the first transistor cut: every block is a hand-written SPICE subcircuit under cells/ (one block a
file, the reason for each size beside the device), simulated as a schematic with junction areas and
estimated wire loads. Nothing is drawn yet; the model, the test-mode sequencer and its flow come later and
stand in signoff/pending.

## Results

Every figure is from the schematic (first transistor cut, no layout), made by `signoff run
signoff/cumreg.toml` as CI runs it (benches named in signoff/cumreg.toml; corners tt = 1.2 V 27 °C, ss_cold =
ss 1.08 V −20 °C, ff_hot = ff 1.32 V 85 °C). Mismatch rows ran their samples at tt.

| Row (bench.figure) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error, worst plateau 0.5/1.0/1.5 mA (load.vout_err_mv) | ±25 mV | −1.6 | −2.7 | +3.1 |
| Regulation point, LDO alone, 20 mismatch samples (ldo_dc.vout_err_mv) | ±25 mV | worst 4.9 | | |
| Ripple at 1 mA (load.ripple_mv) | ≤ 30 mV | 4.2 | 2.5 | 6.1 |
| Undershoot, 0.5 → 1.5 mA in 1 ns (load.undershoot_mv) | ≤ 60 mV | 16.6 | 7.0 | 8.6 |
| — at VIN 1.166 V, 0.5 mA on the sink edge (project row) | ≤ 60 mV | 18.7 | 16.4 | 20.8 |
| Rejection, 20 mV at 1 MHz, 1 mA (psrr.psrr_db) | ≥ 12 dB | 12.3 | 25.3 | 26.0 |
| — at VIN 1.21 V, VOUT centred in the dead zone (project row) | ≥ 12 dB | 14.5 | 22.7 | 13.4 |
| Efficiency at 1 mA, VIN 1.2 V (eff.eff_pct) | ≥ 45 % (stretch 60 % at tt) | 67.8 | 69.2 | 60.7 |
| Input current, no load, converter stopped (iq.iin_ua) | ≤ 80 µA at tt | 34.5 | | |
| Test-comparator offset sigma, 30 samples (cmp_offset.offset_mv) | ≤ 6 mV | 2.28 | | |
| Phase margin, source regulating, 0.5 and 1.5 mA (loop_src.pm_deg) | ≥ 45° | 71.7 | 74.6 | 70.6 |
| Phase margin, sink regulating, 0.5 and 1.5 mA (loop_snk.pm_deg) | ≥ 45° | 67.8 | 65.4 | 69.1 |
| Start-up, 1 µs and 50 µs ramps (startup.t_settle_us) | ≤ 20 µs | 0.19 | 0.00 | 0.24 |
| Model's ripple against the transistors (model.ripple_err_pct) | within 25 % | not built yet | | |
| Test mode, sequencer, flow | pass, 0 failures, slack ≥ 0 | not built yet | | |

Other figures of the same runs: the dead-zone crossing after the step (load.t_cross_ns) 185 ns at tt and 13 ns at
ss_cold, where the source already conducts; at ff_hot the converter carries 1.5 mA alone and the source never
conducts. The largest current both pass devices carry at once (load.overlap_ua): 0.01 µA at tt, 0 at ss_cold,
0.84 µA at ff_hot. The design review and the run behind each of its findings: docs/review.md. What stays
open: signoff/pending.

![load step at tt](docs/load_tt.png)

The load bench at tt (schematic; `make main`, plotted by `python3 docs/plots.py`): 0.5 → 1.5 → 1.0 mA. At
0.5 mA the converter's surplus goes to the sink device, at 1.5 mA the source device supplies the deficit, and
the two never conduct together.

## Set-up and use

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, and pytest. On a fresh
machine two commands do all the set-up and the work:

    make main     # set-up, then the main job: the load bench on the whole regulator at tt
    make test     # set-up, then the tests (pytest: sizing-table reader and waveform measurements)

Other targets: `make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner (load eff psrr iq ldo_dc
loop_src loop_snk startup cmp_offset, and the block benches blk_*); `make tables` redraws the sizing tables;
`make signoff` runs `signoff run signoff/cumreg.toml` whole; `make ci` runs what CI runs (`.ci/run`).

Only **SIGNOFF PASS**, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints; it is not a sign-off.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one block a file: cr_sc_cell, cr_nov, cr_johnson, cr_conv (level), cr_bias, cr_ota, cr_skinv, cr_pass, cr_ldo_core, cr_tcmp, cr_decap, cr_top (level) |
| benches/ | plain ngspice decks; top_bench.inc is the common bench around cr_top; measure.py and post.py are the waveform measurements |
| sizing/ | gen_tables.py draws the gm/ID, switch and inverter tables (sizing/tables/, generated, committed); tables.py reads them |
| signoff/ | cumreg.toml (cells, benches, the project's own rows), cumreg.limits.toml (the locked limits), pending |
| tests/ | pytest; cases/ holds the inputs the project wrote |
| docs/ | sizing.md (hand calculations), review.md (design review R1–R12 and the second review), notes.md (design failures), runs.md (runs outside CI), testmode.md (the test sequence to build), plots.py and load_tt.png |
