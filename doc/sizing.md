# Sizing: hand calculations against the tables

The tables are drawn by `python3 sizing/gen_tables.py` from ngspice sweeps of the kit's sg13_lv devices at
tt (27 °C, 1.2 V), ss_cold (ss, −20 °C, 1.08 V) and ff_hot (ff, 85 °C, 1.32 V), and committed in
sizing/tables/ (each file's first line says it is generated; CI redraws them and signoff's rebuilt check
compares). `sizing/tables.py` reads them (tested in tests/test_tables.py). Figures marked "simulated" come
from the block benches named, on the schematic, at the corner given.

## Output resistance (converter)

- Slow-switching limit: R_SSL = 1/(4·N·Cfly·fsw) = 1/(4 · 4 · 100 pF · 12.5 MHz) = **50 Ω** (tt). ff_hot,
  cap_bcs 0.9×: 56 Ω; ss_cold, cap_wcs 1.1×: 45 Ω.
- Switches, from switch_tt.csv / switch_ss_cold.csv (R_on·W at L = 0.13 µm, VIN 1.2 V):
  - S1, PMOS VIN–TOP, source at VIN: 1.92 kΩ·µm / 60 µm = 32 Ω (ss −20 °C: 35 Ω).
  - S2, S3, TG at 0.55 V: NMOS 6.58 kΩ·µm (tt row vs = 0.55: 6581 Ω·µm) / 312 µm = 21 Ω, in parallel with the
    PMOS 35.0 kΩ·µm / 48 µm = 730 Ω: 20.5 Ω (ss −20 °C: NMOS 15.1 kΩ·µm → 48 Ω, the binding case).
  - S4, NMOS to VSS: 0.70 kΩ·µm / 24 µm = 29 Ω.
  - R_sw ≤ 35 Ω at tt and ≤ 50 Ω at ss_cold: met for every switch.
- Fast-switching limit, 2:1 series-parallel at 50 % duty, every switch carrying half the output charge:
  R_FSL = 2·Σ R_i·(1/2)² per cell = 2 · (32 + 20.5 + 20.5 + 29) · 0.25 = 51 Ω, /N = 4 cells: **12.8 Ω**.
  Each cell's time constant, ~50 Ω · 100 pF = 5 ns against a 40 ns half period, keeps it near the
  slow-switching limit: Rout ≈ √(R_SSL² + R_FSL²) ≈ 52 Ω.
- Simulated (blk_conv): Rout = 49.2 / 54.1 / 55.3 Ω at tt / ss_cold (1.08 V) / ff_hot; open-circuit level
  0.598 / 0.541 / 0.658 V; the converter alone gives 0.5485 V at 1 mA at tt.

## Output node and rejection (second review, case 1)

C_node = 200 pF (bench) + 4 × 100 pF (Cfly, tied to an AC ground in either phase) + decap. For 12 dB at
1 MHz from the converter alone, inside the dead zone: 2·|1 + jωRout·C_node| ≥ 4, so Rout·C_node ≥ √3/ω =
0.276 µs → C_node ≥ 5.2 nF at Rout = 53 Ω. The decap (cr_decap, PMOS gate at VSS, 10.7 fF/µm² at ss −20 °C)
is 0.43 mm² of gate, ≥ 4.56 nF at ss_cold, ~4.8 nF at tt (simulated, blk_decap).

## Dead-zone thresholds at the four ends (R6)

The OTA's mirror (W/L = 1/2 µm at 5 µA: 4.9 µA/µm, gmid_nmos_tt.csv L = 2 µm → VGS ≈ 0.47 V, gm/ID 7.8) sets
EA's rest level at VTN + ~0.2 V: 0.47 / 0.48 / 0.49 V (tt / ss_cold / ff_hot, simulated). The inverters are
current-starved NMOS-input stages, so their thresholds follow VTN too, not VIN (a CMOS inverter's threshold
follows VIN: that first cut failed, docs/notes.md 5):

| | VM_N (MN at 10 µA) | EA rest | VM_P (MP at 10 µA) | dead zone |
|---|---|---|---|---|
| tt, 1.2 V | 0.408 V | 0.47 V | 0.511 V | 103 mV |
| ss, −20 °C, 1.08 V | 0.435 V | 0.48 V | 0.524 V | 89 mV |
| ff, 85 °C, 1.32 V | 0.402 V | 0.49 V | 0.527 V | 124 mV |

(blk_skinv at the three corners.) At the four ends VIN 1.08/1.32 V × ss/ff (scratch runs of blk_ldo with
--at vdd): the source side at 2 mA needs EA = 0.63–0.66 V, where A0 is 34.6–37.9 dB (≥ 32 dB) and the error
≤ 3 mV. The sink side holds at ss (37 dB at 2 mA); at ff it does not: ff, 1.08 V, 2 mA: A0 28 dB, +4.1 mV;
ff, 1.32 V, 3 mA: A0 19 dB, +10.2 mV (EA near the OTA's floor). Listed as open in docs/review.md (R6).

## Stage output poles (R9)

- GP (INV_P output into MP's gate): gm of the diode replica over MP's gate: 31–37 MHz at 0.25 mA (≥ 30 MHz).
- GN (INV_N output into MN's gate): 9–20 MHz at 0.25 mA, below the 30 MHz budget (MN's replica ratio of ~280
  leaves little gm on GN). The sink crossover is held at ≤ 5.8 MHz so that PM ≥ 52° (blk_ldo); open.
- OTA: zero 1/(2π·R_z·C_c) = 0.45 / 0.38 / 0.53 MHz (69 kΩ · 5.05 pF at tt); k = gm1·R_z = 7.4 / 6.4 / 8.3.
- |T(50 MHz)| ≤ −28 dB at every corner (blk_ldo), against ≤ −15 dB.

## Rejection path through the source device (R4)

GP is set by INV_P's diode replica of MP, whose source is VIN, and by a pull-up current from VBP, itself
referenced to VIN: GP rides on VIN, so dGP/dVIN ≈ 1 and the source device's own VIN path,
gm_MP·(1 − dGP/dVIN), nearly cancels. (The figure from a run is in docs/review.md, R4.)

## Quiescent budget (R9)

bias 3.0 µA + OTA tail 10 µA + INV_N pull-up 10 µA + INV_P pull-up 16 µA (simulated, tt) ≈ 39 µA, plus the
gated clock input and leakage; iq (cr_top, converter stopped) is the figure.
