# cumreg sizing notes

The derivations behind the sizes that the cells carry as short reasons. The gm/ID, switch and inverter
tables are drawn by `python3 sizing/gen_tables.py` from ngspice sweeps of the kit's sg13_lv devices at tt
(27 °C, 1.2 V), ss_cold (ss, −20 °C, 1.08 V) and ff_hot (ff, 85 °C, 1.32 V). They are committed in
sizing/tables/, each file stamped as generated, and CI draws them again and compares. A figure marked
"simulated" names the bench that made it. Block benches of the LDO core simulate its extracted layout.

## 1 Converter

### 1.1 Operation

cr_conv contains four 2:1 series-parallel cells (cr_sc_cell, 100 pF each), each driven by its own
non-overlap generator and drivers (cr_nov), and one clock gate with a Johnson counter (cr_johnson). The
counter divides the 50 MHz CLK into four 12.5 MHz phases Q0, Q90, Q180 and Q270, 90° apart. Cells 0 and 2
run in antiphase, as do cells 1 and 3, so VOUT sees a charge transfer every 20 ns. When CONV_EN is low the
counter is held in reset, its clock is gated off and all four cells are parked with Cfly across VOUT.
EN0 to EN3 are per-cell enables for later phase gating and are tied high in use. ENk low parks cell k.

Each cell has the three states in the table below.

| state | gates | switches on | flying capacitor |
|---|---|---|---|
| phi1 | P1 high, P1B low | S1 (VIN–TOP), S2 (BOT–VOUT) | charges to VIN − VOUT |
| phi2 | P2 high, P2B low | S3 (TOP–VOUT), S4 (BOT–VSS) | discharges into VOUT |
| parked | P1 low, P2 high | S3, S4 | sits across VOUT, no DC path |

### 1.2 Output resistance

The slow-switching limit is R_SSL = 1/(4·N·Cfly·fsw) = 50 Ω with N = 4 cells at 12.5 MHz. The series path
of one phase is about 50 Ω at tt, so τ = 50 Ω · 100 pF = 5 ns against a 40 ns half period, and the cell
stays in the slow-switching limit. Rout = R_SSL·coth(Th/2τ) is within 0.1 % of R_SSL at tt and within
about 3 % at ss, −20 °C, 1.2 V.

The fast-switching limit of a 2:1 series-parallel cell at 50 % duty is R_FSL = 2·ΣR_i·(1/2)² = 51 Ω a cell
with the switch resistances of section 1.3, 12.8 Ω for four, so Rout ≈ √(R_SSL² + R_FSL²) ≈ 52 Ω.

The simulated output resistance (blk_conv) is given in the table below.

| corner | Rout |
|---|---|
| tt | 49.2 Ω |
| ss_cold (1.08 V) | 54.1 Ω |
| ff_hot (cap 0.9×) | 55.3 Ω |

### 1.3 Switches

The switches are sized to the R_sw budget (≤ 35 Ω at tt, ≤ 50 Ω at ss_cold, VIN 1.2 V) and no larger,
because gate charge is the converter's main loss after the plates. Gate charge (0 to 1.2 V) is about
1.0 fF/µm for the transmission-gate devices and 1.3 fF/µm for S1 and S4.

The on-resistance figures below are W·R_on from a 10 mV DC sweep at VIN 1.2 V and L = 0.13 µm.

| device | bias | W·R_on, tt 27 °C | W·R_on, ss −20 °C |
|---|---|---|---|
| PMOS | source at VIN | 1.92 kΩ·µm | 2.12 kΩ·µm |
| NMOS | source at VSS | 0.70 kΩ·µm | 0.70 kΩ·µm |
| NMOS of a TG | at 0.55 V, bulk at VSS | 6.58 kΩ·µm | 15.1 kΩ·µm |
| PMOS of a TG | at 0.55 V, well at VIN | 35.0 kΩ·µm | 311 kΩ·µm |

The tt figures of the TG and of S4 are the rows vs = 0.55 and vs = 0.0 of switch_tt.csv.
switch_ss_cold.csv is at 1.08 V, where the TG at 0.55 V is near threshold (NMOS 283, TG 118 kΩ·µm). At the
bottom of the input range the converter's VIN/2 is below 0.55 V anyway, and the source device carries the
load.

The switches of cr_sc_cell follow from these figures as listed in the table below.

| switch | device | W, fingers | on-resistance |
|---|---|---|---|
| S1 | PMOS VIN–TOP, gate P1B | 60 µm, 12 of 5 µm | 1.92 kΩ·µm / 60 µm = 32 Ω tt (35 Ω ss_cold) |
| S2 | TG BOT–VOUT, NMOS gate P1 | 312 µm, 52 of 6 µm | 15.1 kΩ·µm / 312 µm = 48 Ω ss_cold (21 Ω tt) |
| | TG BOT–VOUT, PMOS gate P1B | 48 µm, 8 | |
| S3 | TG TOP–VOUT | as S2 | as S2 |
| S4 | NMOS BOT–VSS, gate P2 | 24 µm, 4 of 6 µm | 0.70 kΩ·µm / 24 µm = 29 Ω tt and ss_cold |

S1 and S4 have the full 1.2 V of drive. The NMOS of S2 has only VIN − VOUT = 0.65 V of drive and body
effect at 0.55 V, which makes it the binding case of the R_sw budget. The PMOS of the TG (VSG 0.55 V, well
at VIN) is near threshold at 1.2 V (35 kΩ·µm tt) and matters only at low VIN, where it is as strong as the
NMOS per µm (28 against 33 kΩ·µm at 1.08 V, tt). Its 48 µm keep it at 1/6 of the NMOS gate charge. S3 has
the same drive and the same sizes as S2 because TOP sits at VOUT in phi2.

### 1.4 Flying capacitor and plate parasitics

Cfly is 100 pF of MIM, placed as ten separate 10 pF units of 81.65 µm square (6667 µm² · 1.5 fF/µm²) with
the top plate on TOP. The kit's cap_cmim carries no plate parasitics, so the two in the table below are
estimates made without the kit.

| node | parasitic | estimate | element |
|---|---|---|---|
| BOT | MIM bottom plate to substrate, with its wiring to S2 and S4 | ~3 % of Cfly | Cw_bot, 3 pF |
| TOP | top plate to substrate, with its wiring to S1 and S3 | ~1 % of Cfly | Cw_top, 1 pF |

### 1.5 Non-overlap and drivers

In cr_nov, phi1 is PH and EN. With PH and EN high, P1 is high and P1B low (S1 and S2 on). Otherwise the
cell is in phi2, with P2 high and P2B low (S3 and S4 on), so EN low parks the cell (P1 off, P2 on).

Break-before-make comes from a cross-coupled NOR pair that takes its feedback from the final outputs P1 and
P2. A phase therefore starts only after the other phase's main gate has crossed the NOR threshold (about
VIN/2). The dead time, from P1 falling to P2 rising or from P2 falling to P1 rising at VIN/2, is one NOR
delay and four inverter delays.

In each chain the complement output (P1B, P2B) is one stage ahead of the true output and its driver sees a
third of the load, so it turns its switches off first. The skew between P1 and P1B (and between P2 and P2B)
is a fraction of the dead time and never opens an S1–S3 (VIN–VOUT) or S2–S4 (VOUT–VSS) path.

The gate loads of cr_sc_cell, at 1.0 to 1.3 fF/µm, are given in the table below.

| output | load | devices |
|---|---|---|
| P1 | 0.31 pF | S2 NMOS 312 µm |
| P1B | 0.12 pF | S1 60 µm, S2 PMOS 48 µm |
| P2 | 0.34 pF | S3 NMOS 312 µm, S4 24 µm |
| P2B | 0.05 pF | S3 PMOS 48 µm |

The stages of cr_nov are sized as in the table below. The unit inverter of the inverter_*.csv tables is
1 µm NMOS and 2 µm PMOS at L = 0.13 µm.

| stage | devices | reason |
|---|---|---|
| ab = NAND(PH, EN), low requests phi1 | 1 µm | minimum-ish, one cr_johnson output or a tie drives it |
| a = not ab | 0.5 µm NMOS, 1 µm PMOS | logic only, drives one NOR input |
| n1 = NOR(ab, P2), n2 = NOR(a, P1) | 0.5 µm NMOS, 2 µm series PMOS | the series PMOS balance the 0.5 µm NMOS |
| delay xe1/xe2, xf1/xf2 | L = 0.6 µm | set the dead time |
| delay xe3/xe4, xf3/xf4 | L = 0.3 µm | set the dead time, m12 drives the P1B driver and P1 pre-driver (~11 µm of gate) |
| P1B driver | 3 µm NMOS, 6 µm PMOS | 0.12 pF, 10–90 % edge ~0.15 ns tt |
| P1 pre-driver | 1.5 µm NMOS, 3 µm PMOS | taper ~4 to the final stage |
| P1 driver | 6 µm NMOS, 12 µm PMOS | 0.31 pF, edge < 0.5 ns at ss_cold |
| P2B driver | 1.5 µm NMOS, 3 µm PMOS | 0.05 pF only |
| P2 pre-driver and driver | as P1 | 0.34 pF |

The P1B driver is 3 times the unit inverter into 0.12 pF, that is the unit into 40 fF. This lies between
the 20 and 50 fF rows of inverter_tt.csv (76–177 ps). The P1 driver is 6 times the unit inverter into
0.31 pF, which is the unit into ~52 fF. The 50 fF rows give a rise of 177 ps at tt and 256 ps at ss_cold.

Every device is at L = 0.13 µm except the two delay stages of each chain (xe1–xe4, xf1–xf4), whose long L
sets the dead time. With L = 0.3 µm only, the dead time was 0.26 ns at ff_hot, under the 0.3 ns floor. The
simulated dead time (blk_conv dead_ns) is 0.46 ns at ff_hot and 0.76 ns at ss_cold, and the skew between
P1 and P1B or P2 and P2B is at most 0.15 ns.

### 1.6 Clock gate and Johnson counter

With EN high the counter runs 00, 10, 11, 01 (Q0 Q90), one state per CLK period of 20 ns. Q0 is high for
40 ns of every 80 ns and Q90 lags Q0 by 20 ns (90°). Q180 is the inverse of Q0 and Q270 the inverse of Q90.
With EN low both flip-flops are held in reset and all four outputs are low, which parks every cr_sc_cell.

The clock gate is a latch, transparent while CLK is low, that samples EN into ENL, and GCLK = CLK · ENL.
ENL changes only while CLK is low, so GCLK has no runt pulse, and the reset is released half a clock
before the first GCLK edge. When the converter is stopped only the input inverter and the latch's
transmission gates see CLK.

The flip-flops are static transmission-gate master-slave stages, triggered on the positive edge and reset
to Q = 0 through their NOR gates. The keepers (feedback inverter and transmission gate) are 0.3 to 0.5 µm
so that the 0.5 µm input transmission gate overwrites them.

The logic devices are 0.5 µm NMOS and 1 µm PMOS (2 µm where two are in series) at L = 0.13 µm. Speed is no
issue at 50 MHz. A stage takes about 30 ps at tt (inverter_tt.csv, the 1/2 µm unit into 5 fF, 29–30 ps)
and 42 ps at ss_cold. The outputs are NOR2 gates with 1 µm NMOS and 4 µm PMOS, which drive the phase wire
(~60 fF) and one cr_nov input (~3 fF) with edges well under 1 ns.

### 1.7 Phase wires

The counter sits at the centre of the 2 × 2 array of 100 pF cells, each about 260 µm square. Each phase
runs about 300 µm of Metal2 to its cell's cr_nov, at about 0.2 fF/µm with neighbours, which gives the
60 fF of Cw_q0 to Cw_q270.

## 2 Output node and rejection

C_node is the bench's 200 pF, the four flying capacitors (each tied to an AC ground in either phase) and the
decap. Where the converter alone carries the load, neither pass device conducts and the rejection of a 1 MHz
tone is the passive figure 2·|1 + jω·Rout·C_node|. It reaches 15 dB when ω·Rout·C_node ≥ 2.63, that is
C_node ≥ 8.5 nF at Rout = 49 Ω. The decap is therefore 8.4 nF at tt (simulated, blk_decap), C_node 9.0 nF.
It is a PMOS gate capacitor (gate on VSS) because its gate leakage at ff_hot is a third of an NMOS's, with
L = 2 µm so that its channel RC stays near 0.3 ns (a hand estimate; the quasi-static model does not show
it). The cost is 0.75 mm² of gate, 0.32 mm² more than at 4.8 nF, and 11 µA of leakage at ff_hot.

## 3 Compensation and the dead-zone crossing

R_z is six rppd segments of 0.5 × 32 µm, 99 kΩ at tt (109 / 90 kΩ at res wcs / bcs). The OTA's input pair
runs near weak inversion (gm/ID 23), so gm1 ≈ I_tail/(2·n·UT) and the tail current comes from a beta
multiplier whose resistor is rppd too: k = gm1·R_z is set by the ratio of two rppd resistors and holds over
corners without a replica. With gm1 = 107 / 86 / 126 µS (tt / ss_cold / ff_hot, simulated on the same OTA)
k = 10.6 / 9.4 / 11.3. C_c is a 5.05 pF MIM, so the zero 1/(2π·R_z·C_c) sits at 0.32 / 0.26 / 0.39 MHz,
6.8 times below the lowest crossover at ss_cold (1.78 MHz) and 3.9 times below it at ss, 85 °C, 1.08 V
(1.25 MHz, source side), where the phase margin is still 71° (blk_ldo).

Because R_z is linear, a step δ on FB moves EA by k·δ at once. The dead zone is 46–138 mV of EA over the
corners and crossings (blk_skinv), so δ of 5–13 mV carries EA across it, and the OTA then slews C_c at
I_tail/C_c ≈ 2 V/µs. The crossing time after a load step is printed by the load bench (t_cross_ns), and the
test mode's state changes by the modes bench.

## 4 Inverter pair and copy devices

Each inverter is an NMOS input against a PMOS current source from VBP, loaded by a diode copy of its pass
device, so the pass device mirrors the stage's surplus current and G_eff = N·gm_in. Both thresholds follow
VTN, as the OTA's rest level (the mirror's VGS) does.

The copies set each loop's gain and the inner pole, so they must match. Pelgrom's figure from the kit's
mismatch library (delvto_mm) is σ(VT) = 3.9 mV·µm/√(WL) for sg13_lv_nmos and 2.2 mV·µm/√(WL) for sg13_lv_pmos.

| | pass device | copy | ratio N | σ(VT) of copy | stage current, tt |
|---|---|---|---|---|---|
| source | MP 60 µm / 0.13 µm, 12 fingers | 0.5 µm / 0.13 µm | 120 | 8.6 mV | I_P 16 µA |
| sink | MN 90 µm / 0.13 µm, 18 fingers | 1 µm / 0.13 µm | 90 | 10.8 mV | I_N 40 µA |

The first cut's sink copy was 0.15 µm wide (28 mV) at N ≈ 280, which put the GN pole at 9–20 MHz and let one
copy's offset move the crossover and the pole apart: 33° in the worst of 30 samples. At N = 90 the copy runs
at three times the current for the same MN current, so the GN pole at 0.25 mA is 29.6–32.6 MHz (the GP pole
43.9–55.6 MHz) over the four ends of the input and process ranges (blk_ldo). INV_N's input is 4 µm / 0.5 µm,
four times the W/L at four times the current, which keeps VM_N at the same current density.

The reach of each device, with the other disabled and 10 mV of error, is in the table below (blk_ldo).

| | tt | ss_cold | ff_hot | ss, −20 °C, 1.32 V | ff, 85 °C, 1.08 V |
|---|---|---|---|---|---|
| sink reach | 3.46 mA | 2.39 mA | 4.51 mA | 2.77 mA | 4.07 mA |
| source reach | 4.89 mA | 3.51 mA | 4.71 mA | 6.48 mA | 3.15 mA |
| error, source at 2 mA | −2.5 mV | −2.6 mV | −2.7 mV | −2.0 mV | −3.5 mV |
| error, sink at 3 mA | +2.8 mV | beyond reach | +3.4 mV | beyond reach | +3.8 mV |

The largest sink current needed is the converter's surplus at 1.32 V and 0.5 mA: (0.658 V − 0.55 V)/44.8 Ω −
0.5 mA = 1.9 mA at ff, −20 °C with cap wcs, where the sink reaches 3.0 mA. The source must carry 1.5 mA plus
the converter's back-flow at 1.08 V, 1.7 mA, and reaches 2.25 mA at ss, 85 °C, 1.08 V, the weakest end.

## 5 Test comparator

The offset of each StrongARM is set by its pairs before regeneration: the input pair 32 µm / 0.4 µm (0.87 mV
for the pair, √2 times the device's σ), the latch PMOS 12 µm / 0.5 µm (1.27 mV) and the latch NMOS 8 µm / 1 µm
(1.95 mV). The latch terms are divided by the input pair's gain, which is low because the pair runs at
VSG ≈ 0.63 V and gm/ID ≈ 7 at tt (gmid_pmos_tt.csv, L = 0.5 µm): runs with mismatch on one group at a time
gave an effective gain of about 1.5, hence the 8 µm² latch NMOS. At ff_hot (VSG ≈ 0.77 V) the gain is least
and σ is 4.3–4.6 mV.

When a tail switches on, its node steps about 0.6 V and the pair's Cgs throws tens of fC onto both gates.
Each gate therefore sits behind its own 10 kΩ rppd and 2 pF MIM, so the kick is common mode (29 mV, the two
gates of a pair within 0.03 mV) and the pin's impedance (0–1 kΩ) changes the RC by less than 10 %. The
filters' τ is 22 ns at tt and 25.8 ns at ss_cold, and a strobe must come at least 10 τ after a level change.
The input pair's W/L of 80 carries enough current at VSG 0.5 V at ss_cold (0.77 µA/µm) for a 4.5 ns decision.
Each strobe draws about 1 mA from VIN for 1 ns, so about 1 pF of NMOS gate decouples VIN beside the pairs.

## 6 Quiescent current

With no load and the converter stopped, the core draws its OTA tail (10 µA), INV_P's source (16 µA) and
INV_N's source (40 µA), less what the idle stage's state takes off. With VOUT held at 0.55 V the core draws
54 µA at tt, 35 µA at ss_cold and 84 µA at ff_hot (blk_ldo). The bias draws 2 µA and the decap leaks 2.5 µA
at tt. The iq row judges cr_ip at tt, with the sequencer parked in END as kit-cell transistors and its
clock running into the ICG: 61.1 µA against 80 µA (55.5 µA on cr_top before the sequencer was added).

## 7 Model

The Python model (model/) writes the regulator as the equations of this section. The model bench
(measure/model_bench.py) takes every parameter from block runs at the bench's corner, and `python3 -m model
params.json NAME=VALUE` (`make model`) evaluates it without a simulation.

### 7.1 Converter

Phase k charges each flying capacitor through its loop resistance R_k (R_S1 + R_S2 in phase 1, R_S3 + R_S4
in phase 2) for t_on = 1/(2·fsw) − t_dead. With a_k = exp(−t_on/(R_k·Cfly)) the output resistance of N
interleaved cells settles exactly as

    Rout = [1/(1 − a1) + 1/(1 − a2) − 1] / (4·N·Cfly·fsw)

which is R_SSL = 1/(4·N·Cfly·fsw) for switches of no resistance and tends to R_FSL = ΣR_i/(2·N) as fsw grows.
The usual √(R_SSL² + R_FSL²) is printed beside it for comparison only.

The top plate's parasitic C_top swings from VOUT to VIN and hands its charge to VOUT, and the bottom plate's
C_bot swings from 0 to VOUT and dumps its charge to ground. The converter's currents are therefore

    I_out = (VIN/2 − VOUT)/Rout + N·fsw·C_top·(VIN − VOUT) − N·fsw·C_bot·VOUT
    I_in  = (VIN/2 − VOUT)/(2·Rout) + N·fsw·C_top·(VIN − VOUT)

and the open-circuit level VOC is the VOUT at which I_out is zero.

### 7.2 Ripple

The ripple is the periodic steady state of the cells as a switched RC network. Each cell is its Cfly,
C_top and C_bot with the four switches as resistors, and VOUT carries C_node less the parked cells' Cfly and
C_top. The load less the LDO's current is a steady current out of VOUT. Between switch events the network is
linear, so each interval is solved exactly from the modes of C⁻¹G, and the map over one period gives the
periodic state directly. Cell k runs a quarter period after cell k − 1, so cells 0 and 2 (and 1 and 3) are
complementary, and with fewer phases the cells are enabled in the order 0, 1, 2, 3 and the rest stay parked.

Two details of the drivers are part of the network, because at ss_cold, where the converter carries only
about 0.15 mA of back-flow, they set most of the ripple. P1B and P2B switch t_skew before P1 and P2, so phase 2
opens through the PMOS half of S3 alone while the top plate is still near VIN (R_S3,lead). Each gate edge
also moves charge into the plates and VOUT through the gate's capacitance to them. Without the two details
the model gave 0.041 mV at ss_cold against 0.116 mV on transistors, and with them 0.103 mV. At tt they add
4 % to the ripple.

The ripple at 1 mA against the number of active phases is given in the table below, at tt, from the model
and from cr_top (ripple_phases, `make ripple_phases`). With fewer cells Rout rises and the source device
takes over the rest of the load, so VOUT stays regulated down to one phase. Three phases give the largest
ripple because cells 0 and 2 still switch together while cell 1 switches alone.

| phases | model | transistors | source current (transistors) |
|---|---|---|---|
| 1 | 0.909 mV | 0.950 mV | 0.754 mA |
| 2 | 0.875 mV | 0.898 mV | 0.510 mA |
| 3 | 1.407 mV | 1.457 mV | 0.264 mA |
| 4 | 1.065 mV | 1.067 mV | 0.021 mA |

### 7.3 Dead zone and regulation point

The OTA gives EA = EA_rest + A0·(VREF − FB). The source conducts once EA passes VM_P and the sink once EA
falls below VM_N, so the dead zone referred to VOUT lies between VREF − (VM_P − EA_rest)/A0 and
VREF + (EA_rest − VM_N)/A0. The regulation point is the VOUT at which I_out + I_src − I_snk carries the load
and the decap's leakage, with each pass device's current read from its measured transfer against EA. The
supply wiring's 1 Ω is included.

### 7.4 Loop

The loop gain is

    T(s) = gm1 · Z_EA(s) · G_pass / (1 + s/ω_inv) · Z_out(s)
    Z_EA  = 1 / (gm1/A0 + s·C_EA + s·C_c/(1 + s·R_z·C_c))

where G_pass = A_inv·gm_pass and the inverter's output pole ω_inv are read at the pass current from the
measured tables. Z_out is 1/(s·C_node) with the converter stopped and Rout ∥ 1/(s·C_node) with it running.

### 7.5 Efficiency

The losses in the table below add up to P_in − P_out, and the efficiency is VOUT·I_load/(VIN·I_in).

| loss | expression |
|---|---|
| conduction | (VIN/2 − VOUT)²/Rout |
| top plate | N·fsw·C_top·(VIN − VOUT)² |
| bottom plate | N·fsw·C_bot·VOUT² |
| gate drive | N·C_gate·VIN²·fsw, C_gate being the drivers' charge per cell and period over VIN |
| control | I_ctrl·VIN (clock gate and counter) |
| LDO | I_q·VIN, I_src·(VIN − VOUT) and I_snk·VOUT |
| decap leakage | I_leak·VOUT |

With the parameters of the tt model bench run, the model gives the efficiencies in the table below, each
beside the transistors' figure from the eff_load records (doc/runs.md, section 3).

| load | VIN 1.08 V | VIN 1.2 V | VIN 1.32 V |
|---|---|---|---|
| 0.5 mA | 31.7 / 31.8 % | 35.1 / 35.3 % | 16.6 / 16.6 % |
| 1.0 mA | 39.1 / 39.0 % | 64.2 / 65.6 % | 33.1 / 33.0 % |
| 1.5 mA | 42.4 / 42.2 % | 56.7 / 56.8 % | 49.6 / 49.4 % |

### 7.6 Parameters from block runs

The model bench takes its parameters from the runs in the table below, at the corner's process,
temperature and VIN, and again at 1.2 V for the efficiency.

| parameters | block run |
|---|---|
| R_S1 to R_S4, R_S3,lead, Cfly, C_top, C_bot, gate capacitances | cr_sc_cell with its plates held: each switch over ±5 mV in its phase, the plates (switches off) by Simpson's rule over their swing at 1 MHz |
| fsw, t_dead, t_skew, C_gate, I_ctrl | cr_conv's blocks on their own supplies, switching into VOUT held at 0.55 V |
| C_node, I_leak | cr_top parked, pass devices off, VOUT held at 0.55 V, with the bench's 200 pF |
| EA_rest, A0, VM_P, VM_N, I_q, gm1, R_z, C_c, C_EA, pass transfers, ω_inv | cr_bias and cr_ldo_core with VOUT held, EA and the compensation node held or free |

The switch resistances are read at VOUT = 0.55 V. At ss_cold the transmission gates then have 0.53 V of
drive and read 233 Ω, so the model's Rout is 78 Ω there, while the drive run's chord between 0.55 and 0.50 V
gives 54 Ω.

### 7.7 Model against the transistors

The model bench gave the figures in the table below (1 mA, VIN of the corner for the ripple, 1.2 V for the
efficiency). The transistor ripple is cr_top's peak-to-peak over the last four switching periods of a 2.5 µs
run, less the drift that the period averages show. From commit 5ccf5a4 the run lasts 1.5 µs, which moves the
transistor ripple by at most 0.5 % (doc/runs.md section 5.3).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rout, model against the drive run | 49.9 / 49.1 Ω | 78.5 / 54.0 Ω | 55.5 / 55.0 Ω |
| ripple, model against transistors | 1.065 / 1.066 mV | 0.103 / 0.116 mV | 2.89 / 2.56 mV |
| efficiency, model against the eff bench | 64.2 / 65.6 % | 67.0 / 67.0 % | 56.9 / 57.7 % |
| phase margin, model against loop_src and loop_snk | 77 / 72°, 72 / 66° | 77 / 73°, 73 / 68° | 76 / 71°, 72 / 66° |
| crossover at that point, model against the same | 2.29 / 2.19, 5.09 / 4.43 MHz | 1.92 / 1.86, 4.29 / 3.83 MHz | 2.45 / 2.32, 5.53 / 4.75 MHz |

The model leaves out the OTA's mirror pole, and its phase margins are 4 to 7° above the transistors'.

### 7.8 Output noise estimate

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise on cr_top with the
converter stopped and the source device regulating 1 mA, the test mode's source-only state, in which the
LDO's own noise reaches VOUT with the most gain. The converter's switching noise is not in it. Integrated from
1 kHz to 100 MHz the estimate is 54.7 / 52.4 / 57.2 µV rms (tt / ss_cold / ff_hot), with 80 nV/√Hz at
10 kHz and 28 nV/√Hz at 1 MHz at tt. Flicker noise of the OTA's mirror devices leads, then that of the
source's copy device and the input pair. The rppd
resistors make noise in .noise: the bias resistor gives 6.4 µV and the six R_z segments 3.0 µV each at tt,
9.8 µV together. The run uses the Sparse solver, because KLU breaks .noise.
