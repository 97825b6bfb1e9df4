# cumreg test mode

## 1 Sequence

The production test stops the converter and steps the LDO through four states. In each state the tester
applies its load, the sequencer waits a fixed count, strobes CLK_CMP once and latches ABOVE_LO (FB above
VWIN_LO) and BELOW_HI (FB below VWIN_HI) into WORD. The tester drives the windows to 0.525 and 0.575 V. The
states, the tester's load and a good part's verdicts are given in the table below.

| state | SRC_EN | SNK_EN | tester on VOUT | ABOVE_LO, BELOW_HI | what it proves |
|---|---|---|---|---|---|
| SRC | 1 | 0 | sinks 1 mA | 1 1 | the source device regulates |
| SNK | 0 | 1 | sources 0.5 mA | 1 1 | the sink device regulates |
| OFF_SRC | 0 | 0 | sources 0.1 mA | 1 0 | nothing sinks with both off |
| OFF | 0 | 0 | sinks 0.5 mA | 0 1 | nothing sources with both off |

WORD holds two bits a state in this order, so a good part gives WORD = 11 11 10 01, PASS = 1 and DONE high.
OFF_SRC follows SNK directly. It is the one state in which BELOW_HI must read 0, and it fails a part whose
sink leaks while it is meant to be off (a 0.4 mA leak across MN passes SRC, SNK and OFF) or whose BELOW_HI
is stuck at 1.

## 2 Timing

The modes bench runs the sequence on cr_top with the converter stopped, the enables stepped by bench
sources and CLK_CMP strobed once at the end of each dwell. The figures in the table below come from
`signoff run signoff/cumreg.toml` (extracted LDO core, other blocks schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SRC settling to 0.55 V ± 10 mV | 238 ns | 422 ns | 192 ns |
| SNK settling to 0.55 V ± 10 mV | 576 ns | 687 ns | 566 ns |
| OFF_SRC slope | +10.6 mV/µs | +11.4 mV/µs | +9.1 mV/µs |
| OFF_SRC exit above 0.585 V | 3.16 µs | 2.97 µs | 3.65 µs |
| OFF slope | −55.6 mV/µs | −57.9 mV/µs | −54.9 mV/µs |
| OFF exit below 0.515 V | 1.99 µs | 1.99 µs | 1.81 µs |
| latched verdicts | 11 11 10 01 | 11 11 10 01 | 11 11 10 01 |

The sequencer's wait counts are twice the worst figure of each state in 20 ns clock periods: SRC and SNK
settle within 687 ns, so both wait 69 cycles (1.38 µs). OFF_SRC must wait for VOUT to leave the window,
3.65 µs at worst, so it waits 365 cycles (7.3 µs). OFF leaves the window after 1.99 µs at worst and waits
200 cycles (4.0 µs).

## 3 Both-off dwells

Nothing holds VOUT in OFF_SRC and OFF, so each dwell is bounded by its count. OFF_SRC starts from the SNK
level and rises at about 11 mV/µs (0.1 mA sourced into 9 nF, less the decap's leakage), and OFF then falls
at about 56 mV/µs. Over the bench's own dwells of 7 µs and 4 µs, close to the planned counts, VOUT stays
within 0.34 to 0.63 V at every corner, well inside 0 to 0.8 V. The recovery from those levels when the test
ends has not been simulated yet; it belongs to the sequencer's bench on transistors.
