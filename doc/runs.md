# Runs made outside CI, with their figures

All on the schematic (no layout exists yet), ngspice 45, the kit's corner sections. Commands run from the
project's root. "Scratch" marks a deck that is not in the project (a copy of a bench with one change, named).

## Block benches at the three corners (`signoff sim signoff/cumreg.toml BENCH --corner C`)

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| blk_conv | voc_v / rout_ohm | 0.5977 / 49.16 | 0.5410 / 54.07 | 0.6583 / 55.31 |
| blk_conv | eff_conv_pct | 71.89 | 72.91 (extrapolated: 1 mA lies outside both windows at 1.08 V) | 69.86 |
| blk_conv | dead_ns / edge_ns / skew_ns | 0.550 / 0.246 / 0.102 | 0.758 / 0.312 / 0.142 | 0.451 / 0.217 / 0.087 |
| blk_bias | ibias_ua / vbp_v / vbz_v | 2.96 / 0.766 / 0.474 | 2.02 / 0.602 / 0.478 | 4.38 / 0.936 / 0.496 |
| blk_bias | t_start_us (1 us ramp) | 1.21 | 1.94 | 1.17 |
| blk_skinv | vm_p_v / vm_n_v / dead_mv | 0.511 / 0.408 / 103 | 0.524 / 0.435 / 89 | 0.527 / 0.402 / 124 |
| blk_skinv | crowbar_ua / a_inv / overlap_ua | 24.5 / 6.7 / 0.010 | 16.6 / 8.0 / 0.0001 | 36.3 / 5.7 / 0.83 |
| blk_ldo | vout_src_err_mv / vout_snk_err_mv | 1.38 / 1.18 | 1.46 / 0.72 | 1.56 / 1.89 |
| blk_ldo | pm_src_deg (0.5, 1.5 mA) | 71.3, 73.0 | 72.6, 74.2 | 70.1, 71.9 |
| blk_ldo | pm_snk_deg (0.5, 1.5 mA) | 66.9, 73.3 | 63.4, 73.8 | 68.3, 73.2 |
| blk_ldo | iq_core_ua | 33.6 | 21.2 | 51.8 |
| blk_tcmp | r7_ok / hold_ok / decision_ns | 1 / 1 / 1.58 | 1 / 1 / 4.68 | 1 / 1 / 1.21 |
| blk_decap | cdec_nf / ileak_ua | 4.84 / 1.43 | 4.56 / 0.34 | 5.05 / 6.40 |
| cmp_offset (--samples 0) | offset_mv / offset_hi_mv | −0.57 / −0.30 | −0.20 / −0.28 | −0.94 / −0.91 |

## Mismatch outside CI (scratch: the cmp_offset deck with the kit's *_mismatch sections, seeds 1..30)

| corner | offset_mv sigma / offset_hi_mv sigma | samples with a figure |
|---|---|---|
| tt | 2.28 / 1.75 mV | 30 of 30 |
| ss_cold | 1.29 / 0.87 mV | 30 of 30 |
| ff_hot | 5.1 / 4.3 mV | 25 of 30 (the fine pass missed the edge in 5: the verdict depends on the strobe history by a few mV at 1.32 V) |

signoff's own mismatch run of the row is at the typical corner (30 of 30, sigma 2.28 mV). The ff_hot result
is an open finding of the comparator (docs/review.md, R7).

## Four ends of R6 (scratch: blk_ldo with `--at vdd=1.08` and `--at vdd=1.32` at ss_cold and ff_hot)

- Source side, 2 mA, all four ends: EA 0.63-0.66 V, where A0 is 34.6-37.9 dB (>= 32 dB), error <= 3 mV.
- Sink side, ss at both ends: A0 37 dB at 2 mA.
- Sink side, ff, 1.08 V, 2 mA: A0 28 dB, error +4.1 mV; ff, 1.32 V, 3 mA: A0 19 dB, error +10.2 mV (EA near the
  OTA's floor). Below the 32 dB of the budget: open (docs/review.md, R6).

## Other scratch runs

- Weakest load point, 0.25 mA (blk_ldo with the load changed): source PM 69-71 deg, fc 2.52-3.36 MHz; sink PM
  52.4-65 deg, fc 4.5-5.8 MHz over the three corners.
- dGP/dVIN with EA held where MP carries 0.25 mA, tt (blk_skinv with all supplies swept 1.19-1.21 V): 1.11.
- Converter gate drive, tt (blk_conv on a split supply): 86 uW for the counter and four drivers; stopped with
  the clock running: 0.24 uW. Parked leakage of VOUT: 28 nA tt, 1.5 uA ff_hot.
- blk_conv at reltol 1e-4 against 1e-3 (tt): Rout 49.16 / 49.24 ohm, efficiency 71.89 / 71.94 %, dead time
  0.550 / 0.560 ns; 111 s against 47 s of wall time (two runs side by side).
- Startup with a 50 us ramp, tt (`signoff sim ... startup --corner tt --at tramp=50e-6`): t_settle_us = 0,
  10.5 min of wall time on one thread.
