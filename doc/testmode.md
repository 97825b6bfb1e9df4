# cumreg test mode

## 1 Sequence

The production test stops the converter and steps the LDO through four states. It is entered from normal
mode: the clock edge that enters SRC stops the converter and turns the sink off together. In each state the
tester applies its load, the sequencer waits a fixed count, strobes CLK_CMP once and latches ABOVE_LO (FB
above VWIN_LO) and BELOW_HI (FB below VWIN_HI) into WORD. The tester drives the windows to 0.525 and
0.575 V. The states, the tester's load and a good part's verdicts are given in the table below.

| state | SRC_EN | SNK_EN | tester on VOUT | ABOVE_LO, BELOW_HI | what it proves |
|---|---|---|---|---|---|
| SRC | 1 | 0 | sinks 1 mA | 1 1 | the source device regulates |
| SNK | 0 | 1 | sources 0.5 mA | 1 1 | the sink device regulates |
| OFF_SRC | 0 | 0 | sources 0.25 mA | 1 0 | nothing sinks with both off |
| OFF | 0 | 0 | sinks 0.5 mA | 0 1 | nothing sources with both off |

WORD holds two bits a state in this order, so a good part gives WORD = 11 11 10 01, PASS = 1 and DONE
high. OFF_SRC follows SNK directly. It is the one state in which BELOW_HI must read 0, and it fails a part
whose BELOW_HI is stuck at 1 or whose sink leaks while it is meant to be off. From the modes bench's slopes
and C_node (section 2), a sink leaking more than about 0.15 mA keeps VOUT inside the window or pulls it
below, and reads 11 or 01. In OFF a source leaking more than about 0.3 mA keeps VOUT above VWIN_LO. These
thresholds are hand figures from the bench's slopes, not runs with a leak.

The test assumes that the tester's current is the only load on VOUT. The always-on domain must therefore
be held off VOUT, or draw less than 20 µA, while TEST_EN is high, and the tester must switch its load
within 100 ns of each change of STATE. Both are in every bench of the test mode and in the sequencer
bench's regulator model, and the counts below are set with them.

## 2 Timing

The modes bench (benches/modes.sp) runs the sequence on cr_top as the sequencer enters it. It starts in
normal mode (converter running, every enable on, the domain's 20 µA) from the settled node levels of each
corner, typed as initial conditions (benches/normal_ic.inc), and runs for 0.4 µs. SRC then begins on a
clock edge: CONV_EN and SNK_EN fall together, and the tester's 1 mA follows 100 ns later. SNK, OFF_SRC and
OFF follow with dwells equal to the counts below, the tester's load 100 ns behind each state change, the
domain's 20 µA throughout and CLK_CMP strobed 40 ns before each state ends. Each state therefore starts
where the one before left VOUT, and each time is taken from the state change, not from the tester's load.
The post script refuses the run if the 80 ns averages of VOUT over the last four periods of normal mode
step by 0.5 mV or more, so SRC is always entered from a settled normal mode.

The figures in the table below come from `signoff sim signoff/cumreg.toml modes --corner
tt,ss_cold,ff_hot` with the counts below (extracted LDO core, every other block its schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT in normal mode | 0.5511 V | 0.5492 V | 0.5523 V |
| sink current in normal mode | 0.93 mA | 0 | 1.90 mA |
| source current in normal mode | 0 | 0.18 mA | 0 |
| largest step of the 80 ns averages before SRC | 0.016 mV | 0.005 mV | 0.059 mV |
| SRC settling to 0.55 V ± 10 mV | 636 ns | 0 ns | 711 ns |
| VOUT minimum in SRC | 0.533 V | 0.542 V | 0.530 V |
| SNK settling to 0.55 V ± 10 mV | 932 ns | 1030 ns | 946 ns |
| OFF_SRC slope | +24.9 mV/µs | +26.2 mV/µs | +22.9 mV/µs |
| OFF_SRC exit above 0.585 V | 1234 ns | 1162 ns | 1330 ns |
| OFF slope | −57.8 mV/µs | −60.1 mV/µs | −57.0 mV/µs |
| OFF exit below 0.515 V | 1991 ns | 1977 ns | 1917 ns |
| C_node from the OFF slope | 9.00 nF | 8.65 nF | 9.12 nF |
| latched verdicts | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 |

SRC is the state that its entry sets. At tt and ff_hot the sink carries the converter's surplus in normal
mode, with EA at the sink's level (0.39 and 0.35 V). On entry the sink turns off and the flying capacitors
park across VOUT charged near VIN/2, so VOUT rises by 4 mV at tt and 8 mV at ff_hot. The tester's 1 mA then
pulls VOUT down at about 110 mV/µs while EA crosses the whole dead zone. The source takes current 173 ns
(tt) and 244 ns (ff_hot) after the load arrives, VOUT bottoms at 0.533 and 0.530 V, and the loop brings it
back into the band through its R_z·C_c zero. At ss_cold the source already carries the converter's
back-flow in normal mode, so it takes the tester's load within 24 ns and VOUT stays inside the band.

Each count is twice the worst figure of its state over the three corners, plus the strobe's lead of two
cycles, rounded up to whole 20 ns periods with one to five cycles to spare, as the table below shows.

| state | worst figure | 2 × worst + 40 ns | cycles needed | count | dwell |
|---|---|---|---|---|---|
| SRC | 711 ns settling (ff_hot) | 1462 ns | 74 | 76 | 1.52 µs |
| SNK | 1030 ns settling (ss_cold) | 2100 ns | 105 | 110 | 2.20 µs |
| OFF_SRC | 1330 ns exit (ff_hot) | 2700 ns | 135 | 136 | 2.72 µs |
| OFF | 1991 ns exit (tt) | 4022 ns | 202 | 205 | 4.10 µs |

The sequence takes 527 cycles (10.54 µs). SRC's count rose from 48 to 76 when the bench began to enter
SRC from normal mode. Before, it started in SRC with VOUT typed at 0.55 V and the 1 mA already on, and its
245, 428 and 200 ns were a recovery from that start rather than the entry. The other figures moved by at
most 6 ns, and their counts stand. The post script refuses SRC or SNK when VOUT stays settled for less time
before the strobe than it took to settle, so the bench checks the 2x margin of those two counts at every
corner. SNK's settling includes the tester's lag: for 100 ns after SRC ends the tester still sinks 1 mA
with the source off.

The regulator model of the sequencer bench (tb/cr_regulator_model.sv) takes the worst figure of each state
from this table as its settling time: SRC 711 ns, SNK 1030 ns, OFF_SRC 1330 ns and OFF 1991 ns.

## 3 Both-off dwells

Nothing holds VOUT in OFF_SRC and OFF, so each dwell is bounded by its count. OFF_SRC starts from the SNK
level and rises at about 25 mV/µs (0.25 mA sourced into 9 nF, less the domain's 20 µA and the decap's
leakage), and OFF then falls at about 58 mV/µs. Over the counts VOUT stays within 0.306 to 0.625 V at
every corner (modes bench of section 2), well inside 0 to 0.8 V. The recovery from those levels in END and
the return to normal mode are shown on cr_ip in section 6.

## 4 Sequencer

cr_testseq (rtl/cr_testseq.sv) runs the sequence from the 50 MHz clock. TEST_EN passes a two-flop
synchroniser, and the state register, the dwell counter, the qualifying counter and the result registers
all run from a clock gated by a kit ICG (sg13g2_lgcp_1). RST_N resets all 33 flip-flops asynchronously
and puts every output at its IDLE value.

The states, their codes on STATE[2:0] and the outputs in each are listed in the table below. STATE is the
state register itself and the tester's load select.

| state | STATE | cycles | CONV_EN | SRC_EN | SNK_EN | tester on VOUT |
|---|---|---|---|---|---|---|
| IDLE | 000 | | 1 | 1 | 1 | off |
| SRC | 001 | SRC_CYCLES | 0 | 1 | 0 | sinks 1 mA |
| SNK | 011 | SNK_CYCLES | 0 | 0 | 1 | sources 0.5 mA |
| OFF_SRC | 111 | OFF_SRC_CYCLES | 0 | 0 | 0 | sources 0.25 mA |
| OFF | 110 | OFF_CYCLES | 0 | 0 | 0 | sinks 0.5 mA |
| END | 100 | | 0 | 1 | 1 | off |
| EXIT | 010 | 1 | 1 | 1 | 1 | off |
| EXIT_OFF_SRC | 101 | 1 | 1 | 1 | 1 | off |

The four dwell counts are parameters, each from 3 to 512, and their present values are derived in section
2. CLK_CMP is high for the second-last cycle of each test state, and the verdict pair {ABOVE_LO, BELOW_HI}
is stored on the state's last edge, one clock period after the strobe falls. The enables are registered,
so a change of state reaches the analog without decode glitches.

The codes form a Gray cycle, so STATE changes one bit at each step and a tester sampling at its own time
reads either the old state or the new one. A test runs IDLE, SRC, SNK, OFF_SRC, OFF and END, and END
returns to IDLE in one step. An abort cannot do so from every state, because SNK and OFF are two bits from
IDLE and OFF_SRC three. SNK and OFF therefore return through EXIT, and OFF_SRC through EXIT_OFF_SRC and
END, one clock period in each. The tester decodes neither hop as a load. END reached this way has DONE low
and passes straight on to IDLE, with the IDLE enables throughout the route.

The result outputs are given in the table below.

| output | meaning |
|---|---|
| WORD[7:6] | SRC verdicts |
| WORD[5:4] | SNK verdicts |
| WORD[3:2] | OFF_SRC verdicts |
| WORD[1:0] | OFF verdicts |
| PASS | set on entering END when the six stored bits and the OFF pair taken on that edge read 11 11 10 01 |
| DONE | set on the second edge in END, one clock period after PASS and WORD[1:0] |

DONE, PASS and WORD reach the tester through separate flops and output paths, so a tester that samples at
its own time must not see DONE move on the same edge as the result. DONE therefore rises one clock period
after PASS and the OFF pair are stored, and it falls on the edge that enters SRC, one period before PASS
and WORD are cleared. Whenever DONE reads 1, PASS and WORD have held their final values for at least a
period. END entered from OFF loads the dwell counter with 1 for its first cycle, which times DONE and also
tells this END from the one on the abort route.

TEST_EN is qualified in both directions. Each state stands for a TEST_EN level, high in the four test
states and in a finished END and low in IDLE and on the abort route. The qualifying counter
(qualify_count, five bits) counts the synchronised samples in a row that differ from that level, and any
sample that agrees clears it. The QUALIFY_CYCLES-th such sample (the 17th) starts a test in IDLE, aborts a
test state or returns a finished END to IDLE. A TEST_EN pulse of fewer than 17 clock periods, high in IDLE
or low in any other state, is sampled at most 16 times and changes nothing. In IDLE DONE, PASS and WORD
are kept, and in a test state or in END the counts, strobes, verdicts, enables and result run on as
without the pulse. A new test therefore starts only after TEST_EN has been qualified low and then
qualified high.

SRC is entered on the 19th clock edge after TEST_EN rises (QUALIFY_CYCLES + 2), 360 to 380 ns later at 50
MHz. A good part's DONE follows SRC_CYCLES + SNK_CYCLES + OFF_SRC_CYCLES + OFF_CYCLES + 1 cycles after
that, 528 cycles with the present counts, so DONE rises on the 547th edge after TEST_EN (10.92 to 10.94
µs).

END holds SRC_EN and SNK_EN high with the converter stopped, so the LDO holds VOUT until TEST_EN falls. A
qualified fall, in END or partway through any state, acts on the 19th clock edge after TEST_EN falls
(QUALIFY_CYCLES + 2), 360 to 380 ns later. From that edge CONV_EN, SRC_EN and SNK_EN are high and CLK_CMP
low, and STATE reads IDLE then, one edge later through EXIT or two through EXIT_OFF_SRC and END. Until
that edge the state runs on and gives any strobe or verdict that falls due. A low that qualifies on the
edge that would raise the strobe or store the pair aborts the state without either. WORD, DONE and PASS
keep their values until the next test starts, so an aborted test leaves DONE low and the pairs latched so
far in WORD, and a finished test returns to IDLE with the DONE, PASS and WORD that the tester read.

The gate opens while the sequencer steps and whenever TEST_EN, or either synchroniser flop, disagrees
with the level of the state. It also opens in IDLE and END while CONV_EN, SRC_EN, SNK_EN, CLK_CMP or
either counter differs from its parked value, so that an upset flop or a partial reset is rewritten on the
next edge instead of leaving the regulator without its converter, source or sink. Otherwise the gate is
closed in IDLE (normal mode) and in END, and only the ICG toggles. A pulse too short to qualify opens it
for one edge per sample of the pulse and three more. Two of them carry the pulse's ends through the
synchroniser, and the last clears the qualifying counter on the first sample that agrees again, after
which every flop is at its parked value and the gate shuts. Whenever the gate is closed, every flop but
the first synchroniser flop already holds its next value, so a runt clock pulse from a late change of the
gate's enable can upset only that flop.

## 5 Sequencer verification

The Icarus bench (tb/, `make seq_bench`) runs cr_testseq with the kit's cell models against a model of
the regulator's verdicts. The model integrates the tester's current, applied 100 ns after each state
change, and the domain's 20 µA into 9 nF, lets an enabled source pull VOUT up and an enabled sink pull it
down towards 0.55 V, and so carries each state's end level into the next. On each rising CLK_CMP it
compares VOUT with the windows and gives the verdicts 3 ns later, or unknown if the strobe comes before
the state's worst settling or exit time in section 2. The parts run are listed in the table below with the
WORD each must give.

| part | WORD | PASS |
|---|---|---|
| good | 11 11 10 01 | 1 |
| ABOVE_LO stuck at 0 | 01 01 00 01 | 0 |
| ABOVE_LO stuck at 1 | 11 11 10 11 | 0 |
| BELOW_HI stuck at 0 | 10 10 10 00 | 0 |
| BELOW_HI stuck at 1 | 11 11 11 01 | 0 |
| sink leaking 0.4 mA while off | 11 11 01 01 | 0 |
| dead source | 01 01 11 01 | 0 |
| dead sink | 11 10 10 01 | 0 |

A dead source reads 01 in SNK as well as in SRC. In the model VOUT then falls for the whole 1.52 µs of SRC,
and the tester's 0.5 mA in SNK does not lift it back into the window before the SNK strobe.

Each test checks the start, every state's enables and exact cycle count, a single one-cycle strobe in the
second-last cycle, the result and the return to IDLE. SRC must come on the 19th edge, with the previous
result kept until then, DONE cleared on entering SRC and PASS and WORD one edge later. END's first cycle
must show the final PASS and WORD with DONE still low, and DONE and PASS must read right from the second.
After TEST_EN falls, END must hold with the result kept until the 19th edge, then give normal mode and
IDLE with the result kept. The further cases are listed in the table below. The dwell counts, the
qualifying count and the abort points are read from the sequencer's parameters.

| check | case |
|---|---|
| refresh.conv_en, .src_en, .snk_en, .clk_cmp, .count, .qualify_count | the flop or counter upset in IDLE by force and release is rewritten within three edges, and the gate then stays shut |
| refresh.end_conv_en, .end_src_en, .end_count, .end_qualify_count, .end_exit | the same in END, then the release |
| pulse_1, pulse_15, pulse_longest | TEST_EN high for 1, 15 and 16 periods in IDLE after a good test changes no output and runs the gate for the pulse's length plus three edges |
| qualify_edge | TEST_EN high for exactly 17 periods enters SRC and clears the result, and the low that follows aborts SRC after 17 cycles without a strobe |
| low_1, low_15, low_longest (.start, .src, .snk, .off_src, .off, .result, .exit) | a good test with TEST_EN low for 1, 15 or 16 periods in each test state, across the edge that raises the strobe and, for the longer lows, the verdict edge and the next state's start: every state, the result and the exit are as without the lows |
| end_low_1, end_low_15, end_low_longest | in a finished END, TEST_EN low for 1, 15 or 16 periods and then high again: END, its enables and the result hold for the pulse, the 19 edges a start would take and 30 more, with no strobe, and the gate runs for the pulse's length plus three edges |
| end_low_exact | in a finished END, TEST_EN low for exactly 17 periods: IDLE on the 19th edge with DONE, PASS and WORD kept, and TEST_EN high straight after starts the next test 19 edges after its rise |
| release_at_done | TEST_EN falls on the first falling edge that sees DONE: END held until the 19th edge, then normal mode with the strobe low and the result kept |
| done_edge | a tester sampling on falling edges reads PASS = 1 and WORD = 11 11 10 01 one clock before DONE's edge, and DONE, PASS, WORD and STATE final one clock after it |
| abort_src, abort_snk, abort_off_src, abort_off | the low qualifies halfway through the state: the state runs on until that edge, then normal mode and held, IDLE within two more edges, no strobe, the partial result kept |
| abort_strobe | the low qualifies on the edge that would raise the SNK strobe: no strobe and no SNK pair |
| abort_last_edge | the low qualifies on OFF's last edge: EXIT instead of END, no OFF pair and DONE low |
| state_steps | every change of STATE outside reset moves one bit, and each step of the test and of the abort routes was made |
| done_order | over the whole bench, PASS and WORD change only after DONE has been low for a clock period, DONE rises only after they have held for one, and each rise of DONE shows the part's own result |

The bench also runs a second good test after the faulty parts and checks that both counters are at zero
and that neither the gated clock nor any flop moves in IDLE and in END. The reset test checks the outputs
with RST_N low and the clock running, after its release, and after a reset in the middle of a test. The
bench prints `failures` and `x_outputs` (unknown output bits in the reset test). The zero-delay flops of
the bench move on one edge whatever their order in silicon, so done_order judges the order in whole clock
periods. On the present sequencer `make seq_bench` (`signoff sim signoff/cumreg.toml seq_bench --corner
tt`) passes all 104 checks and prints failures = 0 and x_outputs = 0.

The flow (`make flow`, flow/run.py) takes cr_testseq through the kit's OpenROAD flow scripts on an 80 x
79 µm core. It times the routed design at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty
corners, one at a time, with a 5 % derate, and counts routing DRC, antenna and slew, capacitance and
fanout violations. The verdict inputs are constrained to change at least 1 ns after a clock edge, since
they follow the strobe through the comparators. TEST_EN and RST_N are asynchronous and carry only a
one-period bound. The flow run of the clean-clone `.ci/run` of commit cff3f7c (restricted to two cores), on the sequencer
as it stands, gave a worst setup slack of 9.46 ns, a worst hold slack of 0.103 ns and no violations.

## 6 Test on transistors

cr_ip (cells/cr_ip.sp) holds cr_top and the sequencer. The sequencer reaches the analog through kit buffers
that are simulated as transistors: sg13g2_buf_2 on the clock into the sequencer and on CONV_EN, SRC_EN,
SNK_EN and CLK_CMP out of it, and sg13g2_buf_1 on ABOVE_LO and BELOW_HI from cr_tcmp. The kit cells run
from VIN and VSS. EN0 to EN3 are tied high inside cr_ip. Its pins are listed in the table below.

| pin | direction | function |
|---|---|---|
| VIN, VSS | supply | input rail and ground, also for the kit cells |
| VOUT | output | regulated output |
| FB | input | Kelvin sense, tied to VOUT at the load |
| VREF | input | 0.55 V reference |
| CLK | input | 50 MHz clock |
| RST_N | input | power-on reset, active low |
| TEST_EN | input | test request |
| VWIN_LO, VWIN_HI | input | window levels, 0.525 and 0.575 V |
| STATE[2:0] | output | the tester's load select (section 4) |
| DONE, PASS, WORD[7:0] | output | the result (section 4) |

The testmode bench (benches/testmode.sp) runs the production test on cr_ip as the tester sees it. The
sequencer runs there as its RTL, compiled by Icarus (`make seq_vvp`) and co-simulated in ngspice (d_cosim).
Its inputs switch at mid-rail, and its outputs change 150 ps after their cause with 100 ps edges. The run
starts in normal mode from the settled levels of section 2, typed one level down. d_cosim starts every
sequencer output at 0 until the reset has acted, so SRC_EN and SNK_EN are typed at their IDLE level too, and
the operating point holds the LDO enabled. RST_N is released at 40 ns, TEST_EN rises at 0.2 µs and SRC
begins at 0.56 µs. The post script refuses the run if the 80 ns averages of VOUT over the last four periods
before SRC step by 0.5 mV or more. The tester decodes STATE into the loads of section 1 with 1 ns edges and
applies each 100 ns after STATE changes, the longest lag that section 1 allows, and a further 20 µA stands
for the quiet always-on domain throughout. DONE rises at 11.12 µs and TEST_EN falls at 11.66 µs, 0.54 µs
later. From 100 ns after the fall the tester loads VOUT with 1 mA for the last 1.2 µs of the run. The bench
prints the sequencer's own PASS and WORD just before TEST_EN falls, and reads CONV_EN, SRC_EN, SNK_EN,
CLK_CMP and the result again at the end of the run. The worst of the last six 80 ns averages of VOUT under
the 1 mA load is the normal-mode figure (row testmode_normal, ±25 mV at every corner).

The figures at each corner are given in the table below, from `signoff sim signoff/cumreg.toml testmode
--corner tt,ss_cold,ff_hot` on the present sequencer (SRC_CYCLES = 76), with the extracted LDO core and the
schematic of every other block. The strobe levels are read from each run's testmode.txt at the rising edge
of CLK_CMP, and VOUT before TEST_EN falls is an average over two converter periods.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT before SRC | 0.5511 V | 0.5492 V | 0.5523 V |
| largest step of its 80 ns averages before SRC | 0.001 mV | 0.003 mV | 0.009 mV |
| PASS | 1 | 1 | 1 |
| WORD | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 |
| DONE after TEST_EN | 10.92 µs | 10.92 µs | 10.92 µs |
| strobes on CLK_CMP | 4 | 4 | 4 |
| VOUT at the SRC, SNK, OFF_SRC and OFF strobes | 0.547, 0.552, 0.620, 0.380 V | 0.548, 0.552, 0.624, 0.314 V | 0.547, 0.552, 0.615, 0.387 V |
| VOUT before TEST_EN falls (LDO alone, recovering from OFF) | 0.5856 V | 0.5779 V | 0.5770 V |
| CONV_EN high after TEST_EN falls | 360 ns | 360 ns | 360 ns |
| normal mode and result kept at the end | yes | yes | yes |
| VOUT error at 1 mA after the release (vout_normal_err_mv) | +2.67 mV | +3.12 mV | +8.08 mV |

The SRC strobe comes closest to its window edge, with VOUT 22 to 23 mV above VWIN_LO at the three corners.
In each run DONE rises 20 ns after PASS and WORD[0], and STATE reads IDLE on the edge that raises CONV_EN,
since the test ends from END (testmode.txt).

In END the LDO brings VOUT back from the OFF level with an overshoot, and TEST_EN falls before it has
settled. At ss_cold VOUT is still rising then, at 0.591 V. The LDO alone carries the tester's 1 mA from
100 ns after the fall until the qualified low restarts the converter, 360 ns after the fall, and VOUT peaks
at 0.593 V (ss_cold) in that time. It is back within ±25 mV 0.18, 0.25 and 0.11 µs after the fall (tt,
ss_cold, ff_hot), before the converter restarts, and the converter and the LDO then hold it there under the
load, as the last row shows. The judged averages start 0.46 µs after the converter's restart, where VOUT is
still settling, and at ff_hot the six averages fall from +8.1 to +4.0 mV. Any XSPICE device lowers
ngspice's trtol from 7 to 1, so the deck sets xtrtol back to 7.

The iq bench (benches/iq.sp) runs cr_ip with the sequencer's kit-cell netlist (`make seq_netlist`) as
transistors. In IDLE the sequencer holds CONV_EN high and the converter runs, so the iq state (no load,
converter stopped, clock running, sequencer idle) is END with TEST_EN still high. The run starts in END
rather than stepping there. Its 33 flip-flops are set by .ic lines from `make seq_end`
(measure/seq_state.py), which stops if a flip-flop or a named value is left over, and RST_N and TEST_EN are
high from the start. The comparator latches start at the verdicts of a test with no tester load. Stepping
through the sequence on the kit-cell netlist is out of reach. At the default reltol it stopped with
'timestep too small' at VIN on the first clock edges of SRC. At reltol 1e-4 the netlist alone cost about
600 s of ngspice a simulated microsecond, so the 10.9 µs from TEST_EN to DONE would take about 110 min.

From the initial state VOUT slides through the dead zone on the decap's leakage, so a 50 µA kick from the
tester for 0.6 µs first puts the source device on. The input current is averaged from 1.5 to 3.5 µs, over
which VOUT moves 0.12 mV between the window's first and last tenths. It reads 61.1 µA against the 80 µA
limit, and 59.8 µA over the window's last 0.25 µs, where it is still settling. These figures come from the
iq bench at tt (extracted LDO core, every other block its schematic) on the netlist of the sequencer with
the qualified release and SRC_CYCLES = 48, and the clean-clone run of commit cff3f7c on the present
netlist read 61.104 µA. That run took 8.7 min of one thread, with another run on the second core.
