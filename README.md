# cumreg — a 0.55 V near-threshold supply on IHP SG13G2

cumreg supplies 0.55 V ±25 mV at 0.5 to 1.5 mA to the always-on management and link-monitor logic of an
optical-link transceiver. It runs from the 1.2 V core rail (1.08 to 1.32 V) at −20 to 85 °C. A four-phase
2:1 switched-capacitor converter carries the load, and a resistorless push-pull LDO in parallel on VOUT
trims the output. The LDO's error amplifier drives a PMOS source device and an NMOS sink device through two
inverters with skewed thresholds, which leave a dead zone so that the two never conduct together. Two
StrongARM comparators on FB give a production test mode.

```
 VIN ──┬──────────────────────────────┬──────────────────────────┬─────────────┐
       │ cr_conv (level)               │ cr_ldo_core (drawn)       │ cr_bias     │
 CLK ──┤ gate(CONV_EN) ► cr_johnson    │ FB ► OTA ─EA─┬─INV_P─GP─► MP (VINP→VOUT)
 50MHz │ ─Q0/90/180/270► 4× cr_nov     │ VREF►  R_z+C_c│          │
       │ ─P1,P1B,P2,P2B► 4× cr_sc_cell │ (rppd, MIM)  └─INV_N─GN─► MN (VOUT→VSSP)
       │        (Cfly 4×100 pF MIM)    │ SRC_EN: GP=VIN, SNK_EN: GN=VSS     VBP ◄──┘
 VOUT ─┴──────────┴───────────────────┴──── cr_decap (PMOS, 8.4 nF) ── bench 200 pF + load
 FB ──► cr_tcmp: StrongARM (FB vs VWIN_LO) ► ABOVE_LO;  StrongARM (VWIN_HI vs FB) ► BELOW_HI
```

Every block is a hand-written SPICE subcircuit under cells/, one block a file, simulated with junction areas
and estimated wire loads. The LDO core (OTA, inverter pair, pass devices) is drawn by layout/cr_ldo_core.py
from the kit's PCells (108.8 × 59.2 µm), passes the kit's DRC and LVS, and every top-level bench simulates
its extracted netlist. The test-mode sequencer, the model and the planted faults come next and stand in
signoff/pending.

![LDO core layout](doc/cr_ldo_core_layout.png)

## Results

The figures below come from the `signoff run signoff/cumreg.toml` of `.ci/run` on a clean clone of the
second cut, in which the LDO core is its extracted layout and every other block its schematic (the
comparator rows are schematic only: cr_tcmp is not drawn). Corners are tt (1.2 V, 27 °C), ss_cold (ss,
1.08 V, −20 °C) and ff_hot (ff, 1.32 V, 85 °C).

| Row (bench.figure) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error, worst of 0.5/1.0/1.5 mA (load.vout_err_mv) | ±25 mV | −2.0 | −3.4 | +2.6 |
| Regulation point, LDO alone, 20 mismatch samples (ldo_dc.vout_err_mv) | ±25 mV | −5.1 … +3.3 | −5.5 … +2.9 | −4.9 … +3.9 |
| Ripple at 1 mA (load.ripple_mv) | ≤ 30 mV | 3.6 | 3.0 | 3.8 |
| Undershoot, 0.5 → 1.5 mA in 1 ns (load.undershoot_mv) | ≤ 60 mV | 13.2 | 6.2 | 5.2 |
| — at VIN 1.166 V, 0.5 mA on the sink edge (step.undershoot_mv, project row) | ≤ 60 mV | 15.7 | 13.4 | 15.5 |
| Rejection, 20 mV at 1 MHz, 1 mA (psrr.psrr_db) | ≥ 12 dB | 15.6 | 26.6 | 32.6 |
| — at the VIN that centres VOUT in the dead zone (psrr_centre.psrr_db, project row) | ≥ 12 dB | 15.3 | 16.2 | 16.6 |
| Efficiency at 1 mA, VIN 1.2 V (eff.eff_pct) | ≥ 45 % (stretch 60 % at tt) | 65.6 | 67.0 | 57.7 |
| Input current, no load, converter stopped (iq.iin_ua) | ≤ 80 µA at tt | 55.5 | | |
| Test-comparator offset σ, 30 samples, LO / HI (cmp_offset, schematic) | ≤ 6 mV | 2.05 / 1.93 | 1.20 / 0.95 | 4.26 / 4.62 |
| Phase margin, source, 0.5 and 1.5 mA (loop_src.pm_deg) | ≥ 45° | 71.7 | 73.4 | 70.8 |
| Phase margin, sink, 0.5 and 1.5 mA (loop_snk.pm_deg) | ≥ 45° | 65.8 | 68.3 | 65.5 |
| — source, 0.25/0.5/1.5 mA, 20 mismatch samples (loop_src_sweep, project row) | ≥ 45° | 69.2 | 71.6 | 68.4 |
| — sink, 0.25/0.5/1.5 mA, 20 mismatch samples (loop_snk_sweep, project row) | ≥ 45° | 57.4 | 56.3 | 60.2 |
| Start-up, 1 µs and 50 µs ramps (startup.t_settle_us) | ≤ 20 µs | 0.36 | 0.00 | 0.46 |
| — 1 µs ramp, converter running (startup_run.t_settle_us, project row) | ≤ 20 µs | 0.11 | 0.00 | 0.16 |
| Test-mode states, verdicts 11 11 10 01 (modes.word_ok, project row) | 1 | 1 | 1 | 1 |
| VOUT peak-to-peak at no load, converter stopped (noload.vout_pp_mv, project row) | ≤ 1 mV | 0.010 | 0.054 | 0.001 |
| Model's ripple against the transistors (model.ripple_err_pct) | within 25 % | not built yet | | |
| Test mode on transistors, sequencer bench, reset test, flow | pass, 0, 0, slack ≥ 0 | not built yet | | |

The drawn core alone (`signoff run signoff/cr_ldo_core.toml`, its extracted netlist) regulates within
−2.2 to +2.1 mV at 0.5 and 1.5 mA, source-only and sink-only, at the three corners, and that configuration
ends SIGNOFF PASS. The dead-zone crossing after the load step (load.t_cross_ns) takes 225 ns at tt and 19 ns
at ss_cold, where the source already conducts; at ff_hot the converter carries 1.5 mA alone. The largest
current that both pass devices carry at once is 1.9 / 0.9 / 3.4 µA (load.overlap_ua). The design review and the run
behind each finding are in doc/design_review.rst; what stays open is in signoff/pending.

![load step at tt](doc/load_tt.png)

At 0.5 mA the converter's surplus goes to the sink device, at 1.5 mA the source device supplies the deficit,
and at 1.0 mA the converter carries nearly all of it (load bench at tt, extracted core, `make plots`).

## Set-up and use

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff help`), ngspice
45 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), KLayout, Python 3 with numpy, and pytest.
Two commands do the set-up and the main work on a fresh machine:

    make main     # set-up, the LDO core's layout, then the load bench on the whole regulator at tt
    make test     # set-up, then the tests (pytest: tables, measurements, post scripts)

`make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner, `make layout` builds the core's GDS,
`make signoff` runs `signoff run` on both configurations, `make crossings` and `make curves` make the
records outside CI, and `make ci` runs what CI runs (`.ci/run`).

Only **SIGNOFF PASS**, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints; it is not a sign-off.

## Layout of the project

The folders hold what the table below says.

| folder | contents |
|---|---|
| cells/ | one block a file: cr_sc_cell, cr_nov, cr_johnson, cr_conv (level), cr_bias, cr_ota, cr_skinv, cr_pass, cr_ldo_core, cr_tcmp, cr_decap, cr_top (level) |
| layout/ | cr_ldo_core.py, the LDO core drawn from the kit's PCells |
| benches/ | plain ngspice decks, the bench around cr_top (top_bench.inc), measure.py and post.py (the waveform measurements), psrr_centre.py (a command bench) |
| sizing/ | gen_tables.py draws the gm/ID, switch and inverter tables (sizing/tables/, generated, committed); tables.py reads them |
| signoff/ | cumreg.toml and cr_ldo_core.toml with their locked limits files, pending, and crossings/ (corners for runs outside CI) |
| tests/ | pytest; cases/ holds the inputs the project wrote |
| doc/ | sizing.md, design_review.rst, notes.md (design failures), runs.md (runs outside CI), testmode.md, plots.py and the PNGs |
