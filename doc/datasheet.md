# cumreg datasheet

0.55 V near-threshold supply for always-on logic, IHP SG13G2

## 1 Description

cumreg supplies 0.55 V ±25 mV at 0.5 to 1.5 mA to the always-on management and link-monitor logic of an
optical-link transceiver. It runs from the 1.2 V core rail (1.08 to 1.32 V) at −20 to 85 °C. A four-phase
2:1 switched-capacitor converter carries the load, and a resistorless push-pull LDO in parallel on VOUT
trims the output. The LDO's error amplifier drives a PMOS source device and an NMOS sink device through two
inverters with skewed thresholds. The inverters leave a dead zone, so the two devices never conduct
together. Where the converter's open-circuit level falls below 0.55 V, at the bottom of the input range,
the source device carries the whole load.

Two StrongARM comparators on FB and a SystemVerilog sequencer form a production test mode. On TEST_EN the
sequencer stops the converter, steps the LDO through source-only, sink-only and both-off states while the
tester applies a load in each, and latches the comparators' window verdicts into an 8-bit word with a
pass flag.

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

The blocks are hand-written SPICE subcircuits under cells/ and the sequencer is rtl/cr_testseq.sv. The LDO
core (OTA, inverter pair and pass devices) is drawn (layout/cr_ldo_core.py, 108.8 × 59.2 µm), and every
figure marked "extracted core" below simulates its extracted netlist with the other blocks as schematics.

## 2 Pins

The pins of cr_ip, the deliverable level, are listed in the table below.

| pin | direction | description |
|---|---|---|
| VIN | supply | 1.2 V core rail, 1.08 to 1.32 V |
| VSS | supply | ground |
| VOUT | output | 0.55 V supply to the always-on domain |
| FB | input | Kelvin sense of VOUT, tied to VOUT at the load |
| VREF | input | 0.55 V reference |
| CLK | input | 50 MHz clock for the converter and the sequencer |
| RST_N | input | sequencer reset, active low, asynchronous |
| TEST_EN | input | production test request, asynchronous |
| VWIN_LO, VWIN_HI | input | tester's window levels, 0.525 and 0.575 V in test |
| STATE[2:0] | output | test state, the tester's load select (section 6) |
| DONE | output | test finished |
| PASS | output | test passed, valid with DONE |
| WORD[7:0] | output | latched window verdicts, two bits a state |

cr_top, the regulator without the sequencer, brings out CONV_EN, SRC_EN, SNK_EN, CLK_CMP, ABOVE_LO,
BELOW_HI and the phase enables EN0 to EN3 (tied high in cr_ip).

## 3 Operating conditions

The design is specified for the conditions in the table below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.08 | 1.2 | 1.32 | V |
| temperature | −20 | 27 | 85 | °C |
| load current | 0.5 | 1.0 | 1.5 | mA |
| VREF | | 0.55 | | V |
| CLK | | 50 | | MHz |
| load decoupling on VOUT (outside the IP) | | 200 | | pF |

The sign-off corners are tt (tt, 1.2 V, 27 °C), ss_cold (ss, 1.08 V, −20 °C, worst-case resistors and
capacitors) and ff_hot (ff, 1.32 V, 85 °C, best-case resistors and capacitors).

## 4 Electrical characteristics

The figures in this section come from the `signoff run signoff/cumreg.toml` of `.ci/run` on a clean clone
of commit 5ccf5a4 restricted to two cores, in which the LDO core is its extracted layout and every other block its schematic. Each figure names its bench and figure (bench.figure); the benches and their
windows are described in doc/testmode.md, doc/sizing.md and the decks under benches/. Rows marked
"project" are the design's own rows beyond the specification.

The output and its dynamics at the three corners are given in the table below. The bench drives VIN
through 1 Ω, VREF and the windows through 1 kΩ and CLK through 50 Ω, ties FB to VOUT at the load and loads
VOUT with 200 pF and a current sink with 1 ns edges.

| parameter (bench.figure) | conditions | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| output error, worst plateau (load.vout_err_mv) | 0.5, 1.5, 1.0 mA for 1.2, 2 and 1.4 µs from the settled 0.5 mA state | −2.4 mV | −3.7 mV | +2.1 mV | ±25 mV |
| regulation point, LDO alone (ldo_dc.vout_err_mv) | source-only 1 mA, sink-only 0.5 mA, 20 mismatch samples | −5.1 … +3.3 mV | −5.5 … +2.9 mV | −4.9 … +3.9 mV | ±25 mV |
| ripple (load.ripple_mv) | 1 mA plateau, four phases | 3.3 mV | 2.5 mV | 3.8 mV | ≤ 30 mV |
| undershoot (load.undershoot_mv) | 0.5 → 1.5 mA in 1 ns | 12.7 mV | 7.2 mV | 4.7 mV | ≤ 60 mV |
| undershoot on the sink edge (step.undershoot_mv, project) | VIN 1.166 V, 0.5 → 1.5 mA | 14.2 mV | 12.6 mV | 16.7 mV | ≤ 60 mV |
| dead-zone crossing after the step (load.t_cross_ns) | 0.5 → 1.5 mA | 225 ns | 19 ns | none needed | |
| current both pass devices carry at once (load.overlap_ua) | whole load run | 1.8 µA | 0.9 µA | 2.8 µA | |
| rejection (psrr.psrr_db) | 20 mV at 1 MHz on VIN, 1 mA | 15.6 dB | 26.6 dB | 32.6 dB | ≥ 12 dB |
| rejection near the dead zone (psrr_centre.psrr_db, project) | VIN 1.2016 / 1.2001 / 1.2116 V, estimated from the converter's Thevenin source at the corner's supply. At ss_cold the sink still conducts at this VIN, so this figure is not the dead-zone rejection, which is not measured there. | 15.3 dB | 16.2 dB | 16.6 dB | ≥ 12 dB |
| efficiency (eff.eff_pct) | 1 mA, VIN 1.2 V | 65.3 % | 66.3 % | 58.1 % | ≥ 45 % (stretch 60 % at tt) |
| start-up (startup.t_settle_us) | VIN ramp 1 µs and 50 µs, 0.5 mA, converter stopped | 0.36 µs | 0.00 µs | 0.46 µs | ≤ 20 µs |
| start-up, converter running (startup_run.t_settle_us, project) | 1 µs ramp | 0.11 µs | 0.00 µs | 0.16 µs | ≤ 20 µs |
| output peak-to-peak at no load (noload.vout_pp_mv, project) | converter stopped | 0.010 mV | 0.054 mV | 0.001 mV | ≤ 1 mV |

A start-up time of 0.00 µs means that VOUT was already inside ±25 mV when VIN finished its ramp.

The loop's stability with the converter stopped, where the loop is weakest, is given in the table below.
The loop is broken between VOUT and FB by a series AC source.

| parameter (bench.figure) | conditions | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| phase margin, source (loop_src.pm_deg) | 0.5 and 1.5 mA | 71.7° | 73.4° | 70.8° | ≥ 45° |
| phase margin, sink (loop_snk.pm_deg) | 0.5 and 1.5 mA sourced | 65.8° | 68.3° | 65.5° | ≥ 45° |
| source, 20 mismatch samples (loop_src_sweep.pm_deg, project) | 0.25, 0.5, 1.5 mA | 69.2° | 71.6° | 68.4° | ≥ 45° |
| sink, 20 mismatch samples (loop_snk_sweep.pm_deg, project) | 0.25, 0.5, 1.5 mA | 57.4° | 56.4° | 60.2° | ≥ 45° |

The quiescent current, the test comparator and the test mode are given in the table below.

| parameter (bench.figure) | conditions | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| input current (iq.iin_ua) | cr_ip, no load, converter stopped, sequencer in END as kit-cell transistors, clock running | 61.1 µA | | | ≤ 80 µA at tt |
| comparator offset σ, ABOVE_LO side (cmp_offset.offset_mv) | 30 mismatch samples, schematic | 2.03 mV | 1.20 mV | 4.26 mV | ≤ 6 mV |
| comparator offset σ, BELOW_HI side (cmp_offset.offset_hi_mv, project) | 30 mismatch samples, schematic | 1.94 mV | 0.94 mV | 4.63 mV | ≤ 6 mV |
| test mode on cr_ip (testmode.pass) | sequencer co-simulated, section 6 | 1 | 1 | 1 | 1 |
| test-mode states on cr_top (modes.word_ok, project) | enables from the bench | 1 | 1 | 1 | 1 |
| output at 1 mA after the test ends (testmode.vout_normal_err_mv, project) | section 6 | +2.7 mV | +3.1 mV | +8.1 mV | ±25 mV |
| model's ripple against the transistors (model.ripple_err_pct) | 1 mA, four phases, section 7 | 0.11 % | 10.3 % | 12.9 % | within 25 % |

The sequencer's figures do not depend on a transistor corner and are given in the table below.

| parameter (bench.figure) | conditions | value | limit |
|---|---|---|---|
| failed checks (seq_bench.failures) | Icarus bench, good and seven faulty parts, aborts, a second test | 0 | 0 |
| unknown outputs after reset (seq_bench.x_outputs) | reset with the clock running, and in a test | 0 | 0 |
| worst setup slack (flow.setup_slack_ns) | routed, slow 1.08 V 125 °C and fast 1.32 V −40 °C Liberty, 5 % derate, 50 MHz | 9.46 ns | ≥ 0 |
| worst hold slack (flow.hold_slack_ns) | as above | 0.103 ns | ≥ 0 |
| routing, antenna and electrical violations (flow.violations) | routed | 0 | 0 |

The three flow rows come from the clean-clone run of this section, on the sequencer as it stands (TEST_EN
qualified both ways, SRC_CYCLES = 76).

The drawn core alone (`signoff run signoff/cr_ldo_core.toml`, its extracted netlist) regulates within −2.2
to +1.5 mV at 0.5 and 1.5 mA, source-only and sink-only, at the three corners (core_dc.vout_err_mv). That
configuration ends SIGNOFF PASS.

Four faults are planted in copies of the project by signoff's fault check, each a slip that a designer
could make, and each is caught by the row in the table below at every corner it reruns.

| fault | slip | caught by |
|---|---|---|
| sink_enable_net | cr_top wires the LDO core's SNK_EN pin to the CONV_EN net, so the sink is dead whenever the converter is stopped | vout_error_mismatch: ldo_dc's sink-only point reads +901 to +981 mV over every sample and corner |
| cfly_tenth | every flying-capacitor unit typed 81.65 × 8.165 µm, a tenth of Cfly; the model sees it through its cell run (model bench at tt on a patched copy, outside CI: Cfly 100 → 10.1 pF, Rout 49.9 → 496 Ω, efficiency 64.2 → 39.3 %) | efficiency: 37.4 to 39.7 % at 1.2 V |
| copy_length_layout | the sink's copy device drawn at 0.5 µm instead of 0.13 µm in the layout script's sizes table | LVS of signoff/cr_ldo_core.toml |
| seq_verdict_order | the sequencer stores each verdict pair with its bits swapped | seq_bench: 11 failed checks |

## 5 Typical curves

The curves below come from runs outside CI, each named with its command. All simulate the LDO core as its
extracted netlist and the other blocks as schematics.

Efficiency against load at the three corners with VIN held at 1.2 V, and against VIN at tt, is shown in
Figure 1 (`make curves`, doc/runs.md section 3). The converter alone carries 1 mA at 1.2 V, so efficiency
peaks there. Away from that point the LDO spends the difference, the source device below it and the sink
device above it.

![Figure 1: efficiency](eff.png)

The load step of the load bench at tt (0.5 → 1.5 → 1.0 mA with 1 ns edges) is shown in Figure 2, from the
`signoff run` of section 4 (`make plots KIND=load RUN=...`). At 0.5 mA the converter's surplus goes to the
sink device, at 1.5 mA the source device supplies the deficit, and at 1.0 mA the converter carries nearly
all of the load.

![Figure 2: load step at tt](load_tt.png)

Ripple at 1 mA against the number of active phases is shown in Figure 3, from cr_top with one to four
cells enabled (`make ripple_phases`) and from the model with the parameters of a tt model bench run. With
fewer cells the source device takes over the rest of the load, so VOUT stays regulated down to one phase.
Three phases give the most ripple because cells 0 and 2 still switch together while cell 1 switches alone.

![Figure 3: ripple against active phases](ripple_phases.png)

The 20 mV, 1 MHz tone on VIN and the output it leaves at 1 mA and tt are shown in Figure 4, from the psrr
bench of section 4. VIN is taken at the regulator's pin, after the bench's 1 Ω of supply wiring, so it
carries the converter's current spikes. The rejection figure is the ratio of the two 1 MHz Fourier
components over the 2 µs window that starts 1 µs after the tone.

![Figure 4: rejection at tt](psrr_tt.png)

The drawn LDO core (108.8 × 59.2 µm) is shown in Figure 5 (`make layout PNG=doc/cr_ldo_core_layout.png`).
The input pair is common-centroid with dummies, the mirror is matched with dummies, and each copy device
sits beside its pass device.

![Figure 5: LDO core layout](cr_ldo_core_layout.png)

## 6 Test mode

A production tester proves the regulator through the test mode. It drives VWIN_LO and VWIN_HI to 0.525
and 0.575 V, raises TEST_EN and applies the load that STATE selects. The sequencer stops the converter,
steps the LDO through four states and strobes the two test comparators once near the end of each. The
states are listed in the table below with the verdict pair {ABOVE_LO, BELOW_HI} of a good part.

| state | STATE | cycles at 50 MHz | SRC_EN | SNK_EN | tester on VOUT | verdicts | what it proves |
|---|---|---|---|---|---|---|---|
| SRC | 001 | 76 | 1 | 0 | sinks 1 mA | 11 | the source device regulates |
| SNK | 011 | 110 | 0 | 1 | sources 0.5 mA | 11 | the sink device regulates |
| OFF_SRC | 111 | 136 | 0 | 0 | sources 0.25 mA | 10 | nothing sinks with both off |
| OFF | 110 | 205 | 0 | 0 | sinks 0.5 mA | 01 | nothing sources with both off |
| END | 100 | | 1 | 1 | nothing | | the LDO holds VOUT until TEST_EN falls |

CONV_EN is low from the first state to END. TEST_EN is qualified in both directions by one 5-bit counter.
A test starts after 17 consecutive high samples, and SRC begins on the 19th clock edge after TEST_EN rises
(360 to 380 ns). The four dwells take 527 cycles (10.54 µs). PASS and the last verdict pair are stored on
the edge into END and DONE rises one clock period later, on the 547th edge after TEST_EN (10.92 to 10.94
µs). A good part gives WORD = 11 11 10 01 and PASS = 1. DONE falls on the edge that enters SRC and PASS and
WORD are cleared one edge later, so PASS and WORD have held for at least a period whenever DONE reads 1.
STATE changes one bit at a time (doc/testmode.md section 4).

A test state aborts, and a finished END returns to IDLE, only after 17 consecutive low samples. From the
19th clock edge after TEST_EN falls (360 to 380 ns) the converter, source and sink are on again, and STATE
reads IDLE (000) by the 21st. A TEST_EN pulse of fewer than 17 clock periods, high in IDLE or low during a
test or in END, changes nothing, and a new test starts only after TEST_EN has been qualified low and then
qualified high. WORD, DONE and PASS keep their values until the next test starts, so an aborted test
leaves DONE low.

Each count is twice the longest settling or window exit of its state over the three corners, plus the
strobe's lead of 40 ns, rounded up to whole 20 ns cycles with one to five cycles to spare. The figures come
from the modes bench (`signoff sim signoff/cumreg.toml modes --corner tt,ss_cold,ff_hot`, extracted LDO
core, every other block its schematic). It runs cr_top from a settled normal mode (converter running, the
sink carrying the converter's surplus, the domain's 20 µA), stops the converter on the edge that enters
SRC and applies the tester's load 100 ns behind each state change, with dwells equal to the counts. The
derivation is given in the table below.

| state | worst figure over tt, ss_cold, ff_hot | 2 × worst + 40 ns | count |
|---|---|---|---|
| SRC | settling to ±10 mV, 711 ns (ff_hot) | 1462 ns | 76 (1.52 µs) |
| SNK | settling to ±10 mV, 1030 ns (ss_cold) | 2100 ns | 110 (2.20 µs) |
| OFF_SRC | exit above 0.585 V, 1330 ns (ff_hot) | 2700 ns | 136 (2.72 µs) |
| OFF | exit below 0.515 V, 1991 ns (tt) | 4022 ns | 205 (4.10 µs) |

The test holds only under two conditions of use. The always-on domain must be held off VOUT, or draw less
than 20 µA, while TEST_EN is high, and the tester must switch its load within 100 ns of each change of
STATE. The counts above are derived with both at those limits.

The testmode bench runs the test on cr_ip with the sequencer's RTL co-simulated in ngspice (d_cosim) and
the kit-cell buffers between it and the analog simulated as transistors. It starts in settled normal mode,
and the bench's tester applies each load 100 ns after STATE changes and draws a further 20 µA for the quiet
domain throughout. It releases TEST_EN 0.54 µs after DONE and loads 1 mA 100 ns later for 1.2 µs, and the
worst 80 ns average of VOUT over the last 0.48 µs is the normal-mode figure (row testmode_normal). The
results are given in the table below, from `signoff sim signoff/cumreg.toml testmode --corner
tt,ss_cold,ff_hot` on the present sequencer, with the extracted LDO core and every other block its
schematic.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PASS | 1 | 1 | 1 |
| WORD | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 |
| DONE after TEST_EN | 10.92 µs | 10.92 µs | 10.92 µs |
| VOUT at the SRC, SNK, OFF_SRC and OFF strobes | 0.547, 0.552, 0.620, 0.380 V | 0.548, 0.552, 0.624, 0.314 V | 0.547, 0.552, 0.615, 0.387 V |
| lowest and highest VOUT while TEST_EN is high | 0.377, 0.624 V | 0.306, 0.627 V | 0.384, 0.618 V |
| CONV_EN high after TEST_EN falls | 360 ns | 360 ns | 360 ns |
| normal mode and the result kept at the end | yes | yes | yes |
| VOUT error at 1 mA after the release (testmode.vout_normal_err_mv, project, ±25 mV) | +2.67 mV | +3.12 mV | +8.08 mV |

The strobe levels come from the bench's waveform (testmode.txt of each run). The closest verdict is SRC's,
22 to 23 mV above VWIN_LO at the three corners, and the OFF_SRC verdict clears VWIN_HI by 40 mV at ff_hot,
against a comparator offset σ of at most 4.6 mV (section 4). When TEST_EN falls 0.54 µs after DONE, VOUT
has not yet settled from END's recovery, and it peaks at 0.593 V (ss_cold) before the converter restarts.
Under the 1 mA load it is back within ±25 mV 0.11 to 0.25 µs after the fall, well inside the 1.2 µs that
the row allows. Section 4's rows testmode.pass and testmode.vout_normal_err_mv come from the clean-clone
run of section 4, on the same sequencer and deck, and equal the figures above.

The planted fault sink_enable_net and each faulty part of the sequencer's bench read a word other than the
good one, as the table below shows. The first row is a transistor run of the earlier test timing (testmode
at tt on a copy with the fault applied, outside CI). In CI the same fault is caught by ldo_dc's sink-only
point, which rises about 0.9 V. The other rows come from the sequencer's Icarus bench (`make seq_bench` on
the present sequencer, 104 checks, none failed), whose regulator model integrates the tester's current
into 9 nF. A dead source reads 01 in SNK as well as in SRC. In the model VOUT falls for the whole 1.52 µs
of SRC, and the tester's 0.5 mA does not lift it back into the window before the SNK strobe. The other
planted circuit fault, cfly_tenth, is caught by the efficiency row instead (section 4): the test mode
stops the converter, so it cannot see the flying capacitors.

| part | WORD | PASS |
|---|---|---|
| SNK_EN of the LDO core wired to the CONV_EN net (fault sink_enable_net, transistors) | 11 10 10 01 | 0 |
| ABOVE_LO stuck at 0 | 01 01 00 01 | 0 |
| ABOVE_LO stuck at 1 | 11 11 10 11 | 0 |
| BELOW_HI stuck at 0 | 10 10 10 00 | 0 |
| BELOW_HI stuck at 1 | 11 11 11 01 | 0 |
| sink leaking 0.4 mA while off | 11 11 01 01 | 0 |
| dead source | 01 01 11 01 | 0 |
| dead sink | 11 10 10 01 | 0 |

## 7 Model

The Python model (model/) writes the regulator as its equations: the converter's output resistance with
exponential settling between the slow- and fast-switching limits, its open-circuit level with the plate
parasitics, the ripple as the periodic steady state of the cells as a switched RC network with one to four
phases, the dead zone referred to VOUT through the OTA's gain, the LDO loop with the converter running and
stopped, and nine loss terms that give the efficiency. doc/sizing.md section 7 holds the equations.

The model bench (`model`, a command bench of signoff/cumreg.toml) takes every parameter from five block
runs at the corner it runs at: the converter cell (Cfly, plate fractions, switch resistances), a drive run
(dead time, driver skew, gate charge, control current), the output node (C_node and its leakage), the LDO
core (gain, thresholds, pass-device transfer, gm1, R_z, C_c) and the inverter poles. It then runs cr_top
for 1.5 µs at 1 mA with four phases and compares the model's ripple with the transistors' over the last
four switching periods. Its figures in the `signoff run` of section 4 are given in the table below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple, model (model.model_ripple_mv) | 1.065 mV | 0.103 mV | 2.888 mV |
| ripple, transistors over the last four periods (model.tran_ripple_mv) | 1.066 mV | 0.115 mV | 2.559 mV |
| ripple error (model.ripple_err_pct) | 0.11 % | 10.3 % | 12.9 % |
| output resistance, model (model.model_rout_ohm) | 49.9 Ω | 78.5 Ω | 55.5 Ω |
| output resistance, converter block run (model.blk_conv_rout_ohm) | 49.1 Ω | 54.0 Ω | 55.0 Ω |
| efficiency at 1 mA and 1.2 V, model (model.model_eff_pct) | 64.2 % | 67.0 % | 56.9 % |
| efficiency at 1 mA and 1.2 V, transistors (eff.eff_pct) | 65.3 % | 66.3 % | 58.1 % |
| phase margin stopped, source / sink, model | 77.1 / 72.0° | 77.5 / 72.9° | 76.4 / 72.0° |
| phase margin running, source / sink, model | 86.0 / 76.0° | 84.6 / 76.1° | 83.6 / 75.2° |

At ss_cold the converter carries only its back-flow of about 0.15 mA, so the ripple there is set by the
drivers' edges, which the model carries as each gate's measured capacitance to the plates and VOUT and
the skew of P1B and P2B ahead of P1 and P2.

The model's phase margins are 4 to 7° above the loop benches' because it leaves out the OTA's mirror pole.
At ss_cold it reads the transmission gates' resistance at 0.55 V and gives 78 Ω of output resistance
against 54 Ω from the converter's own block run, while its efficiency and VOUT still agree. The locked
ripple row of the load bench (section 4) takes the peak-to-peak of the whole 1 mA plateau, which still
holds the settling after the load step, so it reads 3.3 / 2.5 / 3.8 mV against the 1.07 / 0.12 / 2.56 mV of
switching ripple that the model bench compares.

A designer can run the model without a simulation from a parameter file that the model bench writes, for
example `python3 -m model params.json load=1.5e-3 vin=1.14 --phases` (`make model`), which prints Rout,
VOUT, the ripple and the efficiency with its losses.

## 8 Output noise estimate

The output noise is an estimate from ngspice's .noise analysis, which has no periodic noise analysis, so the
converter's switching and its noise are not in it. The operating point is the converter stopped with the
source device regulating 1 mA, where the LDO's own noise reaches VOUT with the most gain. The model bench
prints it at each corner, and the figures of the `signoff run` of section 4 are given in the table below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output noise, 1 kHz to 100 MHz (estimate) | 54.7 µV rms | 52.4 µV rms | 57.2 µV rms |
| of which the rppd resistors (estimate) | 9.8 µV rms | 9.6 µV rms | 10.4 µV rms |
| noise density at 10 kHz (estimate) | 80 nV/√Hz | 77 nV/√Hz | 83 nV/√Hz |
| noise density at 1 MHz (estimate) | 28 nV/√Hz | 28 nV/√Hz | 30 nV/√Hz |

The largest contributor is the flicker noise of the OTA's mirror devices. The rppd resistors do make noise
in .noise: at tt the bias resistor gives 6.4 µV rms and each of the six R_z segments 3.0 µV rms (model
bench at tt, run outside CI).

## 9 Open items

Every row of the specification is built and met in the `signoff run` of section 4. The budgets of the
design that are not met stand in signoff/pending, which CI prints, and are listed in the table below. No
row gates them.

| item | figure | budget |
|---|---|---|
| decap gate leakage at ff_hot | 11 µA for 8.4 nF | 1 µA per 2 nF |
| test-comparator offset σ at ff_hot | 4.3 mV (LO), 4.6 mV (HI) | 3 mV (the row's 6 mV holds) |
| INV_N output pole at 0.25 mA, ss, −20 °C, 1.32 V | 29.6 MHz | 30 MHz |
| one full-regulator transient | 2.9 min (psrr), up to 4.7 min (psrr_centre), on two cores (5ccf5a4) | 4 min |
| testmode and iq runs | up to 4.9 min (testmode) and 7.2 min (iq) on two cores (5ccf5a4) | 4 min |
| efficiency away from 1 mA and 1.2 V, fixed strength | 16.6 % at 0.5 mA and 1.32 V (section 5) | 45 % from 0.5 to 1.5 mA |

The test comparator is not drawn, so its rows simulate its schematic. The sequencer is placed and routed
by the flow, but its runs in ngspice use its RTL (testmode) and its kit-cell netlist without wires (iq). Load-aware phase gating, which would lift the light-load efficiency, is later work, and
EN0 to EN3 are tied high in cr_ip until then.
