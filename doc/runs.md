# cumreg runs outside CI

These runs are not part of CI. Each names its command, run from the project's root with ngspice 45 and the
kit's corner sections. Every bench that holds the LDO core simulates its extracted layout; the other blocks
are schematics. The folders named are under build/, which is not committed.

## 1 Block benches at the three corners

The block benches were run with `signoff sim signoff/cumreg.toml BENCH --corner C` (folders
build/records/blocks_C and blk_ldo_C) and gave the figures in the table below. doc/sizing.md explains them.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| blk_conv | voc_v, rout_ohm | 0.5977 V, 49.24 Ω | 0.5410 V, 54.08 Ω | 0.6581 V, 55.21 Ω |
| blk_conv | eff_conv_pct at 1 mA | 71.94 | 72.92 | 69.88 |
| blk_conv | dead_ns, edge_ns, skew_ns | 0.560, 0.254, 0.103 | 0.772, 0.323, 0.144 | 0.458, 0.223, 0.088 |
| blk_bias | ibias_ua, t_start_us | 1.97, 1.18 | 1.34, 1.96 | 2.92, 1.16 |
| blk_skinv | vm_p_v, vm_n_v, dead_mv | 0.511, 0.425, 86.0 | 0.524, 0.454, 70.3 | 0.526, 0.419, 106.6 |
| blk_skinv | crowbar_ua, a_inv, overlap_ua | 46.3, 6.6, 0.015 | 30.7, 5.7, 0.0001 | 70.1, 7.2, 1.09 |
| blk_ldo | error source-only 1 mA, sink-only 0.5 mA | 1.55, 0.92 mV | 1.66, 0.53 mV | 1.71, 1.54 mV |
| blk_ldo | pm_src_deg, pm_snk_deg (worst of 0.5, 1.5 mA) | 71.4, 65.4 | 72.5, 67.5 | 70.5, 64.7 |
| blk_ldo | GP pole, GN pole at 0.25 mA | 47.3, 30.1 MHz | 55.6, 30.5 MHz | 43.9, 32.6 MHz |
| blk_ldo | sink reach, source reach (10 mV) | 3.46, 4.89 mA | 2.39, 3.51 mA | 4.51, 4.71 mA |
| blk_ldo | iq_core_ua | 54.4 | 34.6 | 84.5 |
| blk_tcmp | r7_ok, hold_ok, decision_ns | 1, 1, 1.52 | 1, 1, 4.46 | 1, 1, 1.22 |
| blk_decap | cdec_nf, ileak_ua | 8.39, 2.49 | 7.92, 0.60 | 8.76, 11.1 |

## 2 Crossings of the ranges

`make crossings` runs each block's shortest bench at six more corners, defined in
signoff/crossings/cumreg_crossings.toml: ss, −20 °C, 1.32 V (res and cap wcs); ff, 85 °C, 1.08 V (bcs);
ff, −20 °C, 1.32 V with res and cap wcs, where the sink must take the converter's largest surplus; ss,
85 °C, 1.08 V (typical passives); and tt with res and cap wcs and with bcs. Every block works at every
crossing, and no row's limit is approached, as the table below shows.

| bench | figure | ss −20 °C 1.32 V | ff 85 °C 1.08 V | ff −20 °C 1.32 V wcs | ss 85 °C 1.08 V | tt wcs | tt bcs |
|---|---|---|---|---|---|---|---|
| blk_conv | voc_v, rout_ohm | 0.657, 44.7 | 0.538, 54.7 | 0.658, 44.8 | 0.538, 50.6 | 0.598, 44.8 | 0.598, 54.7 |
| blk_conv | eff_conv_pct, dead_ns | 71.6, 0.51 | 71.5, 0.61 | 70.9, 0.39 | 73.2, 0.86 | 72.5, 0.56 | 71.2, 0.56 |
| blk_bias | ibias_ua, t_start_us | 1.49, 1.89 | 2.71, 1.23 | 1.58, 1.19 | 2.23, 1.29 | 1.76, 1.32 | 2.24, 1.05 |
| blk_skinv | vm_p_v, vm_n_v | 0.527, 0.465 | 0.521, 0.403 | 0.426, 0.380 | 0.600, 0.462 | 0.495, 0.416 | 0.530, 0.435 |
| blk_skinv | overlap_ua | 0.0001 | 0.87 | 0.015 | 0.018 | 0.015 | 0.015 |
| blk_ldo | errors source-only, sink-only (mV) | 1.28, 0.56 | 2.12, 1.54 | 1.16, 0.59 | 2.41, 1.29 | 1.54, 0.87 | 1.57, 1.00 |
| blk_ldo | pm_src_deg, pm_snk_deg | 71.5, 64.7 | 70.7, 66.1 | 70.9, 63.8 | 71.5, 67.3 | 72.1, 65.5 | 70.5, 65.3 |
| blk_ldo | sink reach, source reach (mA) | 2.77, 6.48 | 4.07, 3.15 | 3.01, > 8 | 3.57, 2.25 | 3.17, 4.97 | 3.81, 4.79 |
| blk_tcmp | r7_ok, hold_ok, decision_ns | 1, 1, 1.29 | 1, 1, 1.81 | 1, 1, 1.00 | 1, 1, 3.03 | 1, 1, 1.52 | 1, 1, 1.52 |
| blk_decap | cdec_nf, ileak_ua | 7.92, 0.60 | 8.76, 11.1 | 8.98, 5.71 | 7.85, 0.96 | 8.39, 2.49 | 8.39, 2.49 |

At ff, −20 °C, 1.32 V with wcs passives the converter pushes (0.658 V − 0.55 V)/44.8 Ω = 2.41 mA, so the
sink must take 1.91 mA at a 0.5 mA load; it reaches 3.0 mA. At ss, 85 °C, 1.08 V the source must carry
1.5 mA plus the converter's back-flow, (0.55 V − 0.538 V)/50.6 Ω = 0.24 mA; it reaches 2.25 mA.

## 3 Efficiency against load and input

`make curves` runs the eff_load deck at tt over three inputs and three loads (folder build/records/curves),
at ss and ff with the input held at 1.2 V (build/records/curves_corners, the corners' temperatures of
−20 °C and 85 °C kept), and at tt, 1 mA, 1.14 and 1.26 V (build/records/curves_vin). The efficiencies are
given in the two tables below and drawn in doc/eff.png. Only the 1 mA, 1.2 V points are rows of the
specification.

| load | VIN 1.08 V | VIN 1.14 V | VIN 1.2 V | VIN 1.26 V | VIN 1.32 V |
|---|---|---|---|---|---|
| 0.5 mA | 31.8 % | | 35.3 % | | 16.6 % |
| 1.0 mA | 39.0 % | 47.8 % | 65.6 % | 45.6 % | 33.0 % |
| 1.5 mA | 42.2 % | | 56.8 % | | 49.4 % |

| load, VIN 1.2 V | tt, 27 °C | ss, −20 °C | ff, 85 °C |
|---|---|---|---|
| 0.5 mA | 35.3 % | 33.6 % | 36.7 % |
| 1.0 mA | 65.6 % | 67.0 % | 57.7 % |
| 1.5 mA | 56.8 % | 60.1 % | 52.9 % |

Away from the point where the converter alone carries the load, the LDO spends the difference. At 1.08 V
the converter's open-circuit level is below 0.55 V, so the source carries the whole load and the converter
pumps back into VIN. At 1.32 V the converter pushes about 2.2 mA into VOUT and the sink burns all but the
load, which is why 0.5 mA at 1.32 V gives 16.6 %. At 1.2 V and 0.5 mA the sink takes the converter's 0.45 mA
of surplus (the load plot in the README shows it). Phase gating, which is later work, is what would lift the
light-load figures.

## 4 Scratch runs behind design choices

- Rejection at the dead-zone centre before the S1 repair was 11.6 dB (first cut, VIN 1.202 V, tt). With
  C_node at 9 nF `signoff sim signoff/cumreg.toml psrr --corner tt --at vdd=1.202` gave 15.26 dB (the core
  still a schematic then).
- A scratch DC sweep of cr_bias and the core's schematic (5.2 nF on VOUT, 10 mV error) gave the reach that set the pass
  devices: with MP 50 µm at 1:100 the source reached 1.77 mA at ss, 85 °C, 1.08 V, and with MN 70 µm at
  1:70 the sink reached 1.86 mA at ss_cold. MP 60 µm and MN 90 µm give the figures of section 1.
- The eff deck at tt with a 1, 2 and 4 ns ceiling on the time step gave 65.56, 66.11 and 66.42 % in 533,
  479 and 404 s: the input current's spikes are under-resolved at the larger steps, so the 1 ns ceiling
  stays.
- 16 µs of the start-up bench at tt took 124 s with the clock toggling from t = 0 and 28 s with it held low
  (CONV_EN low in both). The bench therefore starts the clock once VIN has ramped.
- The loop sweep deck's operating point with and without a .nodeset on VOUT and the bias nodes took 7.8
  and 10.9 s, so the decks carry no .nodeset.

## 5 Cost of each bench in CI

CI must finish within 120 minutes on a machine with two cores, and aims at 75. Three clean-clone runs of
`.ci/run` (empty HOME, the locked limits beside the clone) measure it. The first is of commit ccb9896, the
signed-off regulator before this work, on 8 cores while development runs shared the machine. The second is
of commit b918b81, restricted to two cores with `taskset -c 0,1`. The third is of commit dce9e64 on 8 cores.
dce9e64 differs from b918b81 only in the row that the sink_enable_net fault names and in the documents. Later
clean-clone runs measure the second pass (cff3f7c, two cores) and the third (5ccf5a4, two cores and then
eight, section 5.3), and CI's own run of the landing abed7ee gave its wall time. The totals are the ones
that .ci/run prints, and they are given in the table below.

| run | commit | cores | wall time | CPU time | verdict |
|---|---|---|---|---|---|
| before | ccb9896 | 8 | 2316 s (38.6 min) | 200.4 min | both configurations SIGNOFF PASS |
| two cores | b918b81 | 2 | 5785 s (96.4 min) | 185.4 min | cumreg SIGNOFF FAIL: sink_enable_net not counted as caught (note 68) |
| eight cores | dce9e64 | 8 | 2444 s (40.7 min) | 248.2 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| two cores, second pass | cff3f7c | 2 | 4945 s (82.4 min) | 160.4 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| CI's own run of the landing | abed7ee | not printed | 1340 s (22.3 min) | not printed | passed (CI's record gives its wall time only) |
| two cores, third pass | 5ccf5a4 | 2 | 3617 s (60.3 min) | 116.3 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| eight cores, third pass | 5ccf5a4 | 8 | 1083 s (18.1 min) | 121.6 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| two cores, last code commit | 9839895 | 2 | 3578 s (59.6 min) | 115.4 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| two cores, another machine | afafce9 | 2 | 7255 s (120.9 min) | 233.6 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |
| two cores, the same machine | d486a70 | 2 | 7112 s (118.5 min) | 228.6 min | both configurations SIGNOFF PASS (30 of 30 rows, 3 of 3 faults) |

afafce9 changes only documents and comments after 9839895: its decks are the same, and its row figures
equal the 9839895 run's (psrr_centre 15.287 / 16.197 / 16.58 dB). It ran in the same way (cores 0 and 1,
nothing else on the machine, empty HOME, the locked limits beside the clone) on another machine, where the
spec check took 6619 s and the faults 514 s. Summed from the run folders' file times, its benches took
220 thread-minutes against 110 in the 5ccf5a4 run, each 1.6 to 2.6 times as long (psrr_centre 31.1,
testmode 27.3, load 19.6, psrr 17.1 and modes 14.1 minutes). With the same decks, the difference is that
machine's speed per thread; 9839895 was not rerun on it to show this directly. d486a70 changes only
records after afafce9; on the same machine its spec check took 6487 s and the faults 487 s. On that machine
two cores take about CI's 120-minute stop, 55 s over it in the first run and 88 s under it in the second
(signoff/pending, ci_cost).

In the two-core run of b918b81 the spec check took 5326 s and the faults 409 s; in the eight-core run 1910 s
and 480 s; in the two-core run of cff3f7c 4596 s and 263 s. The last of these ran on this machine's cores 0
and 1 with nothing else on them, in a clean clone with an empty HOME and the locked limits beside it. It is
14 % shorter and used 13 % less CPU time than the two-core run of b918b81, and it is still 7 minutes over
the 75 that CI aims at. No eight-core run of cff3f7c was made.
Its first 20 minutes shared the machine with a faults-only check on two cores, which was stopped because it
reruns the whole clean spec first. Eight runs side by side cost more CPU time than two (248 against 185
CPU-minutes), as the runs share the memory. The same signed-off commit had taken
6238 s and 197 CPU-minutes on two cores on another machine, so this work cut CI's CPU time by about 6 %, not
by half. Two cores need about 96 minutes, inside CI's limit of 120 and over the 75 that CI aims at.

Each bench's share of the spec check is given in the table below, from its run folders' file times (sum of
its runs' wall times, one ngspice thread a run). Runs share the machine's memory, and on two cores the
testmode runs also share them with the Icarus process that d_cosim starts, so a run there takes up to twice
its time alone (testmode at tt alone: 4.3 min).

| bench | runs | simulated before → now | sum before (8 cores, ccb9896) | sum now (2 cores, b918b81) | now (2 cores, cff3f7c) | third pass (2 cores, 5ccf5a4) |
|---|---|---|---|---|---|---|
| psrr_centre | 3 | 3.2 µs of cr_conv, then 9 → 7.5 µs | 28.0 min | 26.9 min | 17.7 min | 13.4 min |
| testmode | 3 | 16.3 → 12.4 µs | 21.3 min | 19.7 min | 16.0 min | 13.6 min |
| psrr | 3 | 9 → 7.5 µs | 22.4 min | 15.2 min | 13.5 min | 8.4 min |
| load | 3 | 7.5 → 6 µs | 15.8 min | 12.1 min | 11.7 min | 9.5 min |
| cmp_offset | 90 | an 11-step bisection | 12.4 min | 11.0 min | 10.9 min | 8.2 min |
| step | 3 | 3.6 µs | 12.8 min | 11.0 min | 7.4 min | 6.9 min |
| loop_src_sweep | 60 | 3 operating points and AC | 13.4 min | 10.2 min | 9.0 min | 3.6 min |
| iq | 1 | 3.5 µs, gmin stepping skipped | 14.0 min | 10.1 min | 8.7 min | 7.2 min |
| model | 3 | five block runs, then 2.5 µs | 11.6 min | 9.6 min | 8.6 min | 5.0 min |
| eff | 4 | 3 µs | 8.1 min | 8.6 min | 6.4 min | 5.4 min |
| startup_run | 3 | 5 → 4 µs | 12.9 min | 8.1 min | 8.9 min | 7.2 min |
| loop_snk_sweep | 60 | 3 operating points and AC | 9.1 min | 7.5 min | 8.1 min | 3.8 min |
| startup | 6 | 6 µs; 55 µs at a 2 → 10 ns ceiling | 15.2 min | 7.3 min | 6.6 min | 5.1 min |
| ldo_dc | 60 | 2 operating points | 7.9 min | 6.3 min | 6.5 min | 2.1 min |
| modes | 3 | 14.5 → 9.98 µs | 8.1 min | 5.4 min | 6.7 min | 5.4 min |
| noload | 3 | 8 µs, converter stopped | 4.8 min | 5.3 min | 3.9 min | 3.3 min |
| flow | 1 | the OpenROAD flow | 2.9 min | 1.8 min | 1.5 min | 1.4 min |
| loop_src, loop_snk, seq_bench | 13 | | 0.9 min | 0.8 min | 0.7 min | 0.2 min |
| all | 322 | | 221.8 min | 177.2 min | 152.8 min | 109.8 min |

In cff3f7c the runs simulate psrr 5.44 µs, psrr_centre 3.2 µs of cr_conv then 5.44 µs, testmode 12.96 µs,
load 4.6 µs, step 3.3 µs, eff 2 µs and modes 10.94 µs (sections 5.2 and doc/testmode.md), and the column
for cff3f7c is taken from that run's folders in the same way. The loop sweeps hardly moved, although the
operating-point guess cut one run's analysis from 25.8 s to 0.6 s. At about 9 s a run this was read as
the fixed cost of each run, which was wrong: section 5.3 found that many runs still went to source
stepping, and that a run which converges at once takes about 2 s. The third pass (section 5.3) simulates
psrr 4.04 µs, psrr_centre 3.2 µs of cr_conv then 4.84 µs, and the model bench's transistor run 1.5 µs.

The faults took 609 s of wall time before, most of it three testmode runs for sink_enable_net. That fault
now reruns ldo_dc's 60 short runs (about 6 CPU-minutes).

The shorter runs moved these figures, all at the three corners (tt / ss_cold / ff_hot):
- load, 2 µs plateaus instead of 2.5 µs: vout_err_mv −2.00 / −3.41 / +2.55 became −2.34 / −3.80 / +2.75,
  undershoot_mv 13.2 / 6.2 / 5.2 became 13.4 / 5.9 / 5.4, ripple_mv 3.6 / 3.0 / 3.8 became 3.4 / 2.8 / 3.8.
  The settled averages now hold more of each step's 0.5-0.8 µs tail.
- psrr, tone at 4.5 µs instead of 6 µs: 15.641 / 26.6 / 32.6 dB became 15.641 / 26.638 / 32.577 dB, and
  psrr_centre 15.3 / 16.2 / 16.6 became 15.289 / 16.197 / 16.58 dB. The settling rule before the tone is
  now two 0.96 µs averages within 0.24 mV, the same 0.25 mV/µs as the two 2 µs averages within 0.5 mV
  that it replaces.
- startup_run, ending 3 µs after the ramp: unchanged (0.11 / 0.00 / 0.16 µs). startup's 50 µs ramp at a
  10 ns ceiling: unchanged (0.00 µs at every corner).
- iq with gmin stepping skipped: 61.1 µA, unchanged.
- The test mode changed its timing (doc/testmode.md sections 1 and 2), so its figures are new rather than
  moved.

Three further levers were measured and not taken. On 1 µs of the load deck at tt, method=trap took 3713 time
points against gear's 4948 (20 % less CPU) and reltol = 2e-3 took 3962 (16 % less), but either changes every
transient figure and needs every row rerun to show that none moves (gear was taken with the default reltol in
note 22). Skipping gmin stepping in every bench halved the loop sweeps at tt but failed 43 of the 180 mismatch
runs at ss_cold (note 64). Typed steady-state initial conditions for the psrr deck (VOUT and EA
per corner) let the tone start at 3.2 µs at ss_cold and ff_hot but stopped the run at tt with the time step
too small (note 61).

### 5.1 Integration method and solver

Five settings of the transient analysis were compared at the three corners, on the benches whose figures
rest on switching edges and averages: load, eff (at 1.2 V at every corner, as its row), psrr and modes.
The settings are listed in the table below.

| setting | method | solver | step and ceiling |
|---|---|---|---|
| A, as landed | gear | Sparse 1.3 | the decks' own |
| B, reference | gear | Sparse 1.3 | every `tran` step and ceiling halved |
| C | trap | KLU | the decks' own |
| D | gear | KLU | the decks' own |
| E | trap | Sparse 1.3 | the decks' own |

Each run was `signoff sim CONFIG BENCH --corner C -j 1` (eff with `--at vdd=1.2`), four side by side on
four cores, with folders build/cmp/SETTING_BENCH_CORNER. CONFIG was a scratch copy of
signoff/cumreg.toml that differed only in its [spice] options and, for B, in scratch copies of the four
decks with the halved steps. Every deck copy added `rusage all` after its `tran` and was otherwise
unchanged. No run stopped with 'timestep too small' or another error, and KLU printed a singular-matrix
warning in some operating points (note 77). The figures are given in the table below, each cell as tt /
ss_cold / ff_hot. VOUT at each strobe was read from the run's modes.txt at the strobe's rising edge. At
ff_hot the load bench prints no t_cross_ns under any setting, because the converter carries the step and
the source device never takes 0.1 mA more.

| bench | figure | B reference | A landed | C trap, KLU | D gear, KLU | E trap, Sparse |
|---|---|---|---|---|---|---|
| load | vout_err_mv | −2.346 / −3.803 / 2.746 | −2.343 / −3.803 / 2.753 | −2.347 / −3.803 / 2.743 | −2.343 / −3.803 / 2.753 | −2.347 / −3.803 / 2.743 |
| load | undershoot_mv | 13.423 / 5.938 / 5.363 | 13.422 / 5.937 / 5.367 | 13.417 / 5.934 / 5.343 | 13.422 / 5.937 / 5.367 | 13.417 / 5.934 / 5.343 |
| load | ripple_mv | 3.428 / 2.780 / 3.788 | 3.432 / 2.779 / 3.805 | 3.415 / 2.779 / 3.768 | 3.432 / 2.779 / 3.805 | 3.415 / 2.779 / 3.768 |
| load | t_cross_ns | 225.13 / 19.20 / none | 225.14 / 19.21 / none | 225.10 / 19.23 / none | 225.14 / 19.21 / none | 225.10 / 19.23 / none |
| load | overlap_ua | 1.928 / 0.897 / 3.367 | 1.919 / 0.897 / 3.368 | 2.337 / 1.035 / 3.764 | 1.919 / 0.897 / 3.368 | 2.337 / 1.035 / 3.764 |
| eff | eff_pct | 65.375 / 66.921 / 57.471 | 65.563 / 66.985 / 57.737 | 65.179 / 66.803 / 57.249 | 65.563 / 66.985 / 57.737 | 65.179 / 66.803 / 57.249 |
| psrr | psrr_db | 15.641 / 26.639 / 32.586 | 15.641 / 26.638 / 32.577 | 15.645 / 26.648 / 32.588 | 15.641 / 26.638 / 32.577 | 15.645 / 26.648 / 32.588 |
| modes | settle_src_ns | 244.4 / 428.2 / 199.2 | 244.7 / 428.4 / 200.0 | 244.0 / 428.6 / 200.0 | 244.7 / 428.4 / 200.0 | 244.0 / 428.6 / 200.0 |
| modes | settle_snk_ns | 935.0 / 1036.0 / 947.2 | 936.0 / 1036.0 / 946.4 | 935.4 / 1037.0 / 948.1 | 936.0 / 1036.0 / 946.4 | 935.4 / 1037.0 / 948.1 |
| modes | slope_off_src_mv_per_us | 24.88 / 26.20 / 22.88 | 24.88 / 26.20 / 22.88 | 24.88 / 26.20 / 22.88 | 24.88 / 26.20 / 22.88 | 24.88 / 26.20 / 22.88 |
| modes | slope_off_mv_per_us | −57.80 / −60.09 / −57.00 | −57.80 / −60.09 / −57.00 | −57.80 / −60.09 / −57.00 | −57.80 / −60.09 / −57.00 | −57.80 / −60.09 / −57.00 |
| modes | VOUT at the SRC strobe (mV) | 546.70 / 545.09 / 547.24 | 546.70 / 545.09 / 547.24 | 546.70 / 545.09 / 547.24 | 546.70 / 545.09 / 547.24 | 546.70 / 545.09 / 547.24 |
| modes | VOUT at the SNK strobe (mV) | 551.51 / 551.59 / 551.86 | 551.51 / 551.59 / 551.86 | 551.51 / 551.59 / 551.86 | 551.51 / 551.59 / 551.86 | 551.51 / 551.59 / 551.86 |
| modes | VOUT at the OFF_SRC strobe (mV) | 620.41 / 623.84 / 615.31 | 620.41 / 623.84 / 615.31 | 620.41 / 623.84 / 615.31 | 620.41 / 623.84 / 615.31 | 620.41 / 623.84 / 615.31 |
| modes | VOUT at the OFF strobe (mV) | 379.76 / 313.97 / 386.72 | 379.77 / 313.98 / 386.72 | 379.75 / 313.89 / 386.72 | 379.77 / 313.98 / 386.72 | 379.75 / 313.89 / 386.72 |
| modes | word | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 |

A candidate is accepted where, for every figure at every corner, its distance from B is no larger than
A's distance from B, or than a tolerance where A is within noise: 0.05 mV for the load figures in mV,
0.5 ns for t_cross_ns, 0.2 µA for overlap_ua, 0.2 points for eff_pct, 0.05 dB for psrr_db, 10 ns (half a
clock period) for the settling times, 1 % for the slopes, 0.5 mV for VOUT at a strobe, and the word
exactly. The cost of each run is given in the table below as the CPU time of its `signoff sim` call, in
seconds at tt / ss_cold / ff_hot, with the time points of the twelve runs (ngspice's `rusage`) and the
verdict. Runs at one setting scatter by about 10 % from the machine's load alone (D's modes: 80 to 98 s).

| setting | load | eff | psrr | modes | 12 runs | time points (rejected) | verdict |
|---|---|---|---|---|---|---|---|
| B | 267 / 278 / 280 | 134 / 135 / 142 | 316 / 324 / 320 | 121 / 113 / 112 | 2542 s | 403,088 (55,552) | reference |
| A | 250 / 274 / 265 | 121 / 129 / 134 | 295 / 311 / 294 | 106 / 96 / 97 | 2374 s | 354,644 (56,243) | accepted |
| C | 176 / 200 / 182 | 85 / 86 / 102 | 215 / 223 / 208 | 108 / 107 / 83 | 1775 s | 260,826 (28,054) | not accepted: overlap_ua 0.41 µA from B at tt, 0.40 µA at ff_hot |
| D | 239 / 256 / 254 | 115 / 121 / 129 | 276 / 295 / 299 | 95 / 98 / 80 | 2256 s | 354,637 (56,238) | accepted: every figure equal to A's |
| E | 198 / 194 / 185 | 93 / 102 / 98 | 230 / 225 / 238 | 115 / 113 / 89 | 1880 s | 260,826 (28,054) | not accepted, as C |

D, gear with KLU, is the cheapest accepted setting and is set in signoff/cumreg.toml. It steps through the
time points of A, and its figures equal A's to every printed digit. Its matrix factor and solve take 37 %
less time than Sparse's, and the twelve runs 5 % less CPU time. The trapezoidal method takes 26 % fewer
time points and saves 25 %, but its answer differs from gear's, not merely its accuracy. With its own
steps and ceilings halved (trap and KLU, load and eff at the three corners, folders build/cmp/F_*) it read
the same overlap (2.336 / 1.035 / 3.764 µA) and efficiency (65.177 / 66.805 / 57.243 %). Gear's efficiency
falls with each halving of its ceiling (65.319 / 66.900 / 57.387 % at a quarter of it, build/cmp/Q_eff_*),
towards a limit that, extrapolated from the three ceilings, lies 0.09-0.12 points above trap's. Neither
figure is near a limit, but the trap figures are not the converged gear figures on which the rows were
signed off (note 76). Note that eff itself moves 0.06-0.27 points with gear's halved ceiling, as the 1, 2
and 4 ns runs of section 4 showed at tt.

The model bench's noise run is the only .noise analysis, and KLU stops it ('Noise simulation is not (yet)
supported'). Its deck sets `.options sparse` after signoff's header, and ngspice 45 takes the later of the
two options: a short test deck with `.option klu` and then `.options sparse` ran .noise with Sparse, and
the reverse order stopped with that error. With D in signoff/cumreg.toml, `signoff sim signoff/cumreg.toml
model --corner tt --out build/sim/model_tt` ran its noise run with Sparse and every other run with KLU.
signoff/cr_ldo_core.toml keeps method=gear with Sparse, because its core_dc bench was not compared.

With D in place every other bench was run once at tt, beside the same bench under A: model, loop_src,
loop_snk, iq, psrr_centre, testmode, step, startup, startup_run, noload, and the mismatch benches
cmp_offset (30 samples), ldo_dc, loop_src_sweep and loop_snk_sweep (20 samples each). Every printed
figure was equal, except six of the model's 69, which moved in their fifth or sixth digit (ripple_err_pct
0.0456012 to 0.0456049 %). The fourteen benches took 2688 CPU-seconds against 2927 (8 % less). iq, whose
netlist holds the kit-cell sequencer, took 19 % less. The same benches were then run under D at ss_cold and
ff_hot (build/sim/klu_corners). Every transient bench ran without a failed operating point, but
loop_snk_sweep failed 7 of its 20 operating points at ss_cold, and ldo_dc failed 8 of 20 at ss_cold on
a copy with the sink_enable_net fault (notes 81 and 82). Sparse solves all of them, so ldo_dc and the
four loop decks set `.options sparse` after the configuration's KLU, which leaves KLU to the transients.

### 5.2 Simulated time

The operating points of the loop benches start from a typed guess (benches/stopped_op.inc), because
ngspice's gmin stepping fails on cr_top and source stepping then takes about 2,700 iterations. One run
of loop_src_sweep at ss_cold fell from 25.8 s of analysis to 0.6 s. From the guess, Newton converges at
once in 113 of the 132 loop runs at the three corners, and the rest step as before (build/sim/ns_all2).
The margins moved by at most 0.005° and the crossover frequencies by at most 0.5 %. The worst samples are
unchanged: 68.437° for the source loop at ff_hot and 56.335° for the sink loop at ss_cold.

psrr, psrr_centre and eff start from a settled 1 mA state typed by process and supply
(benches/run_ic.inc). The tone starts at 2.44 µs instead of 4.5 µs, so a psrr run simulates 5.44 µs
instead of 7.5 µs, and the eff run lasts 2 µs instead of 3 µs. The figures moved as given in the table
below (build/sim/psrr_244, build/sim/ic_proc and build/sim/eff_typed, gear with KLU, against section 5.1's
D).

| figure | before (tt / ss_cold / ff_hot) | now |
|---|---|---|
| psrr.psrr_db | 15.641 / 26.638 / 32.577 | 15.641 / 26.636 / 32.577 |
| psrr_centre.psrr_db | 15.289 / 16.197 / 16.58 | 15.287 / 16.197 / 16.58 |
| eff.eff_pct (1.2 V) | 65.563 / 66.985 / 57.737 | 65.261 / 66.326 / 58.056 |

The efficiency moved by up to 0.66 points because the 3 µs runs from the old start had not settled. Their
per-period efficiency still moved by 0.2 to 0.4 points at the end of the run (tt), while runs of 7 µs at
ss_cold and ff_hot settle at 66.27 and 58.05 %, and the new tt run holds 65.25 to 65.29 % from 0.48 µs
on (note 80). The efficiency average now also waits until the per-period input power moves by less than
0.25 % a period, since a typed VOUT is settled before the converter's first periods are.

The load and step decks start from a settled 0.5 mA state typed by supply (load) and by process (step,
which runs at 1.166 V at every corner), with plateaus of 1.2, 2 and 1.4 µs (load) and the step at 1.2 µs
of 3.3 µs (step). Their figures moved as given in the table below (the clean-clone run of cff3f7c against
section 5.1's D). The 0.5 mA averages of the old decks had not settled (note 83), which moved the
undershoots by up to 1.5 mV. The shorter 1.0 mA plateau reads its average 0.1 to 0.35 mV higher and its
ripple 0.03 to 0.25 mV lower than a 2 µs plateau, since the ripple figure still holds part of the step's
settling tail.

| figure | before (tt / ss_cold / ff_hot) | now |
|---|---|---|
| load.vout_err_mv | −2.343 / −3.803 / +2.753 | −2.353 / −3.732 / +2.140 |
| load.undershoot_mv | 13.422 / 5.937 / 5.367 | 12.669 / 7.170 / 4.741 |
| load.ripple_mv | 3.432 / 2.779 / 3.805 | 3.271 / 2.544 / 3.773 |
| load.overlap_ua | 1.919 / 0.897 / 3.368 | 1.755 / 0.876 / 2.795 |
| step.undershoot_mv | 15.744 / 13.350 / 15.543 | 14.220 / 12.559 / 16.669 |

The modes and testmode benches now start in a settled normal mode and enter SRC as the sequencer does,
and SRC waits 76 cycles: modes simulates 10.94 µs instead of 9.98 µs and testmode 12.96 µs instead of
12.4 µs. The iq run could not be shortened: ending at 3.0 µs instead of 3.5 µs, its post script refused
the window because VOUT moved 0.785 mV across it (build/sim/iq30).

### 5.3 Third pass: operating points that converge at once, earlier tones

The clean-clone run of cff3f7c left the loop sweeps and ldo_dc at 24 CPU-minutes for 180 runs of two
operating points or three, about 8 s a run. Its run folders show where the time went: a run whose
operating points converge at once takes about 2 s, and loading the kit's models 0.2 s of it, while 35 of
the 60 sweep and ldo_dc runs at ss_cold (and 2 at tt) went through both gmin methods into source stepping,
which took up to 26 s (note 86). Section 5's
reading of the loop sweeps as a fixed cost a run was wrong. The guess of benches/stopped_op.inc now types
the Johnson counter's parked flip-flops, guesses EA from the load that each operating point carries
(alterparam and reset in the sweeps), and types the bias, OTA and comparator levels by process (notes 86
to 88). None of the 192 runs of loop_src_sweep, loop_snk_sweep, loop_src, loop_snk and ldo_dc stepped,
first in a three-corner check on eight cores (build/sim/fin_loop_*, fin_loop1 and eb_ldo_dc_* of the
working tree) and then in the clean-clone run of 5ccf5a4. Their figures in that run moved as given in the
table below against the clean-clone run of cff3f7c, sample by sample. reset reloads the circuit; the
mismatch draws stay the same, since no sample moved by more than these amounts.

| figure | largest move of any sample, at any corner |
|---|---|
| loop_src_sweep pm (0.25, 0.5, 1.5 mA) | 0.019° |
| loop_snk_sweep pm | 0.043° (worst sample 56.335° → 56.353° at ss_cold) |
| loop sweeps' crossover frequencies | 0.5 % |
| loop_src, loop_snk pm | 0.009° |
| ldo_dc vout_err_mv | 0.012 mV |

The sink_enable_net fault, on a patched copy with the new guess, still reads +901 to +981 mV in all 60
ldo_dc samples at the three corners (build/sim/g_* of the copy), so the row it names stays measured and
missed.

The psrr tone now starts at 1.04 µs, after two 0.48 µs averages (within 0.12 mV, the same 0.25 mV/µs),
so a psrr run simulates 4.04 µs instead of 5.44 µs. psrr_centre sets its own tone start, 1.84 µs (4.84 µs),
because at the centre VIN VOUT settles through Rout and the decap alone, and at ff_hot it was still moving
0.4 mV between the two averages before 1.04 µs (note 89). Shorter Thevenin plateaus were tried and
dropped, since the centre VIN that they gave at tt stopped the psrr run on a clock edge with the time step
too small (note 90). The test comparator's bisection takes 9 steps instead of 11 (0.16 mV instead of
0.04 mV against σ of 0.9 to 4.6 mV), and the model bench's transistor run lasts 1.5 µs instead of 2.5 µs,
its ripple read over the same last four periods. The model bench's transistor efficiency now waits for
the input power to settle, as the eff bench does (note 91). The figures that moved are given in the table
below, from the clean-clone runs of cff3f7c and 5ccf5a4.

| figure | cff3f7c (tt / ss_cold / ff_hot) | 5ccf5a4 |
|---|---|---|
| psrr.psrr_db | 15.641 / 26.636 / 32.577 | 15.641 / 26.636 / 32.576 |
| psrr_centre.psrr_db | 15.287 / 16.197 / 16.58 | 15.287 / 16.197 / 16.58 |
| cmp_offset.offset_mv σ | 2.048 / 1.202 / 4.265 | 2.034 / 1.202 / 4.261 |
| cmp_offset.offset_hi_mv σ | 1.934 / 0.949 / 4.623 | 1.943 / 0.940 / 4.630 |
| model.ripple_err_pct | 0.05 / 10.77 / 12.87 | 0.11 / 10.35 / 12.87 |
| model.tran_eff_pct (1.2 V, printed) | 64.76 | 65.33 |

The clean-clone `.ci/run` of 5ccf5a4, restricted to cores 0 and 1 with nothing else running on the machine
(empty HOME, CI=true, the locked limits beside the clone), took 3617 s (60.3 min) and 116.3 CPU-minutes:
spec 3302 s, faults 252 s. Both configurations ended SIGNOFF PASS with 30 of 30 rows and 3 of 3 faults,
and none of its 192 loop and ldo_dc runs stepped. Its per-bench sums are the last column of the table in
section 5. The benches that this pass left alone (testmode, load, step, iq, eff, startup_run, startup,
modes, noload, flow) also fell, from 77.8 to 65.0 CPU-minutes. The first 20 minutes of cff3f7c's run had
shared the machine with another check, so part of the difference is the machine's. The benches that it changed fell from 75.0 to 44.7 CPU-minutes, or
from 62.7 at the same machine speed. With the unchanged benches at cff3f7c's speed the run would have
taken about 67 minutes.
A clean clone of the same commit on eight cores, run after it with the machine otherwise idle, took 1083 s
(18.1 min) and 121.6 CPU-minutes (spec 862 s, faults 161 s), both configurations SIGNOFF PASS.

The last code commit, 9839895, only moves the process key of run_ic.inc, edge_ic.inc and stopped_op.inc
into benches/process.inc. Its clean-clone run on cores 0 and 1, set up as above, took 3578 s (59.6 min)
and 115.4 CPU-minutes (spec 3286 s, faults 230 s). Both configurations ended SIGNOFF PASS, with the same
row figures as 5ccf5a4's run, and none of its loop or ldo_dc runs stepped.
