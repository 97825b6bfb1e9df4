* a three-bit corner of the sequencer in kit cells, for measure/seq_state.py
.subckt cr_testseq VDD VSS clk rst_n conv_en state_1 state_0 word_7
x1 state_0 gclk n10 rst_n VDD VSS sg13g2_dfrbpq_1
x2 state_1 gclk n11 rst_n VDD VSS sg13g2_dfrbpq_1
x3 n20 gclk n12 rst_n VDD VSS sg13g2_dfrbpq_1
x4 conv_en n20 VDD VSS sg13g2_inv_1
x5 word_7 gclk n13 rst_n VDD VSS sg13g2_dfrbpq_1
x6 n12 state_0 state_1 VDD VSS sg13g2_nor2_1
xclock_gate gclk clk n14 VDD VSS sg13g2_lgcp_1
.ends cr_testseq
