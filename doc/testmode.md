# Test mode (not built yet: the sequencer cr_testseq and cr_ip stand in signoff/pending)

The production test stops the converter and steps the LDO through fixed states; in each, after N settling
cycles, it strobes CLK_CMP once and latches ABOVE_LO (FB > VWIN_LO) and BELOW_HI (FB < VWIN_HI) into WORD.
Windows 0.525 / 0.575 V. The sequence the sequencer must run, with the tester's load in each state and the
verdict of a good part:

| state | enables | tester on VOUT | good verdict (ABOVE_LO, BELOW_HI) | what it proves |
|---|---|---|---|---|
| SRC | SRC_EN 1, SNK_EN 0 | sinks 1 mA | 1 1 | the source device regulates |
| SNK | SRC_EN 0, SNK_EN 1 | sources 0.5 mA | 1 1 | the sink device regulates |
| OFF_SRC | both 0 | sources 0.1 mA | 1 0 | nothing sinks with both off: a sink that leaks, or a BELOW_HI stuck at 1, fails here |
| OFF | both 0 | sinks 0.5 mA | 0 1 | nothing sources with both off |

WORD is eight bits, two a state in this order; PASS = (WORD == 11 11 10 01), DONE high. The OFF_SRC step
follows SNK directly; it is the one state in which BELOW_HI must read 0 and the one that catches a
defect that draws current through the sink while the sink is meant to be off (a part with a 0.4 mA leak
across MN passes SRC, SNK and OFF). N covers the worst dead-zone crossing plus settling with 2× margin.
