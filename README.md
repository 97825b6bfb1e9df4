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

RESULTS_TABLE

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
| docs/ | sizing.md (hand calculations), review.md (design review R1–R12 and the second review), notes.md (design failures), runs.md (runs outside CI) |
