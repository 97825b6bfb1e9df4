# Design review: each finding and the run that shows it handled

Figures are from the schematic (no block is drawn yet). "signoff run" is `signoff run signoff/cumreg.toml`
(CI); "sim" is `signoff sim signoff/cumreg.toml BENCH --corner C`; scratch runs are in docs/runs.md.

## First review of the plan (R1-R12)

| ID | Finding | Test or run here, and its figure | State |
|---|---|---|---|
| R1 | INV_N = NOR(EA, SNK_EN) never lets the sink conduct | cr_skinv makes SNK_ENB inside. blk_skinv (sim, SNK_EN = 1): GN follows EA, VM_N = 0.408 / 0.435 / 0.402 V and VM_P = 0.511 / 0.524 / 0.527 V (tt / ss_cold / ff_hot). ldo_dc sink-only regulates (signoff run, tt: vout_snk_err_mv = 1.18). loop_snk measured at every corner (R2). | handled |
| R2 | Two integrators with the converter stopped: PM 16-36 deg | Zero at 0.38-0.53 MHz, crossover 2.6-5.4 MHz, k = gm1 R_z = 6.4-8.3 from the VBZ replica. signoff run, cr_top: pm_source 70.6-76.3 deg, pm_sink 65.4-75.9 deg at 0.5 and 1.5 mA, three corners. At 0.25 mA (scratch): sink 52.4 deg worst. | handled |
| R3 | Dead-zone crossing too slow (k ~ 0.2) | k = 6.4-8.3; C_node 5.2 nF. signoff run, load: t_cross_ns = 185 (tt), 13 (ss_cold: the source already conducts at 0.5 mA), none at ff_hot (the converter carries 1.5 mA); undershoot_mv = 16.6 / 7.0 / 8.6 (tt / ss_cold / ff_hot). The sequencer's settle count waits for the sequencer. | handled on the load bench; test-mode part open (sequencer not built) |
| R4 | Rejection budget used \|T\|, and the source device injects VIN | dGP/dVIN = 1.11 at 0.25 mA, tt (scratch): the source device's own path nearly cancels. \|1 + T(1 MHz)\| = 8.3-14.8 dB with the converter stopped (blk_ldo). signoff run, psrr: 12.3 dB (tt), 25.3 (ss_cold), 26.0 (ff_hot). tt meets 12 dB by 0.3 dB only. | handled, thin at tt |
| R5 | psrr could never start measuring | The tone starts after two 2 us averages agree (drift < 0.5 mV), 1 us skipped, one 2 us window; benches/post.py checks the tone and the settling. psrr_db printed at every corner (signoff run). | handled |
| R6 | EA rest and inverter thresholds move apart over corners | Current-starved inverters: both thresholds follow VTN, as EA's rest does; dead zone 89-124 mV around 0.47-0.49 V. Four ends (scratch, docs/runs.md): source side A0 >= 34.6 dB, error <= 3 mV; sink side at ff: 28 dB at 1.08 V and 19 dB at 1.32 V (3 mA), error +4.1 / +10.2 mV. ldo_dc over 20 mismatch samples at each corner is in the signoff run. | open at the sink side's ff ends |
| R7 | A TG mux starves the comparator's inputs at ss_cold | No mux: each StrongARM on its own window pin, each gate behind its own RC (kickback common mode). blk_tcmp at ss_cold (and tt, ff_hot), FB 10 mV inside and outside each edge: r7_ok = 1; decision 4.68 ns at ss_cold (<= 5). cmp_offset sigma 2.28 mV at tt over 30 samples (signoff run). At ff_hot (scratch, 30 seeds) sigma 5.1 mV and 5 samples gave no figure: the verdict depends on the strobe history by a few mV. | handled; ff_hot offset open |
| R8 | A NAND latch loses the verdict on reset | NOR SR latch per comparator. blk_tcmp: hold_ok = 1 at tt, ss_cold and ff_hot (the latched outputs hold through the whole reset phase). testmode pass = 1 waits for the sequencer. | handled in cr_tcmp; testmode open |
| R9 | Long-L inverters put a pole at crossover | Low-gain stages (a_inv 5.7-8 over 0.25-2 mA); GP pole 31-37 MHz; GN pole 9-20 MHz at 0.25 mA, below the 30 MHz budget, so the sink crossover is kept <= 5.8 MHz (PM >= 52 deg). iq = 34.5 uA at tt (signoff run, row iq <= 80). | handled on the pm and iq rows; GN pole below its budget |
| R10 | cr_top had no FB port | FB is a port of cr_top and cr_ldo_core; loop_src and loop_snk break the loop between VOUT and FB on cr_top unmodified (benches/loop_src.sp). | handled |
| R11 | CI time | Clock gated at the counter's input when stopped; transients from .ic; default reltol with gear (2.4x faster than 1e-4, < 0.2 % change on blk_conv). Measured cost (wall time, one thread, while other runs share the machine): see "Cost of each bench" below. The 50 us start-up ramp takes ~10.5 min alone: the clock still toggles the counter's input gate, which sets the time step. | open: a full transient takes 6-8 min, against 4 min (signoff/pending) |
| R12 | Efficiency budget left out plate losses | Plate parasitics in cr_sc_cell (3 % BOT, 1 % TOP); corner MIM. signoff run, eff at 1.2 V: 67.8 % (tt), 69.2 % (ss_cold), 60.7 % (ff_hot); stretch 67.8 % at tt (>= 60). | handled |

## Second review of the plan (three cases)

| Case | What it found | What was run here | Result |
|---|---|---|---|
| 1 | With the converter centred in the dead zone, only Rout C_node filters a 1 MHz tone: ~8 dB | C_node raised to >= 5.2 nF (decap 4.56 nF at ss_cold, 4.84 nF at tt) so that Rout C_node >= 0.28 us; project row psrr_dead_zone at VIN 1.21 V (where VIN/2 - 1 mA Rout = 0.55 V for Rout 49-55 ohm), every corner | fixed: 14.5 dB (tt), 22.7 dB (ss_cold), 13.4 dB (ff_hot), signoff run |
| 2 | The worst load step is where 0.5 mA sits on the sink edge (~1.16 V): ~60 mV | project row undershoot_sink_edge at VIN 1.166 V, every corner; k ~ 7 makes EA jump across the dead zone, C_node 5.2 nF slows the converter's own droop | fixed: 18.7 mV (tt), 16.4 mV (ss_cold), 20.8 mV (ff_hot), signoff run |
| 3 | The test pattern passes a leaking sink and a BELOW_HI stuck at 1 | The OFF_SRC step (both off, tester sources 0.1 mA, verdict 10) after SNK, WORD of 8 bits: written into the test mode's description (docs/testmode.md) | not built yet: listed in signoff/pending (testmode_off_src_step) |

## Cost of each bench

Wall time of each run in the whole `signoff run` (CI's configuration, eight runs side by side on eight cores,
one thread each), from the run folders' file times; simulated time and cost per simulated microsecond:

| bench | runs | simulated | wall time per run | cost |
|---|---|---|---|---|
| load | 6 (3 corners, and VIN 1.166 V) | 7.5 us | 413-465 s | 55-62 s/us |
| psrr | 6 (3 corners, and VIN 1.21 V) | 9 us | 499-536 s | 55-60 s/us |
| eff | 4 | 3 us | 166-190 s | 55-63 s/us |
| startup, 1 us ramp | 3 | 13 us | 144-145 s | 11 s/us (converter stopped) |
| startup, 50 us ramp | 3 | 62 us | 726-750 s | 12 s/us (converter stopped) |
| iq | 1 | 2.5 us | 37 s | 15 s/us |
| loop_src, loop_snk | 12 | AC | 2-5 s | |
| ldo_dc | 20 samples at tt | two operating points | 5 s mean, 11 s max | |
| cmp_offset | 30 samples at tt | 2 x 2.66 us | 17 s mean, 20 s max | 3.3 s/us |

The whole run took 24 min of wall time (161 min of CPU). With two runs side by side on an otherwise idle machine
(`signoff sim signoff/cumreg.toml load --corner tt`, which runs the load bench at 1.2 V and at 1.166 V), each
load transient took 6.3 min: ~50 s per simulated microsecond. Four copies of 1.5 us of the same deck side by side
with other options (scratch): gear 63 s, trap 58 s, trtol = 15 59 s, abstol 1e-10 with vntol 1e-5 68 s: no
option buys more than 10 %. The 4-minute target of R11 is not met: ~330 PSP devices (the four non-overlap
drivers hold 144) and an edge every 10 ns set the cost. Listed in signoff/pending (transient_cost).
