*-------------------------------------------------------------------------------
* cr_testseq_cosim.inc    Test sequencer as Icarus co-simulation
*-------------------------------------------------------------------------------
* Same name and pins as the kit-cell netlist (build/rtl/cr_testseq.spice), so a deck
* takes either. The .vvp is built by `make seq_vvp`.
.subckt cr_testseq VDD VSS clk rst_n test_en above_lo below_hi conv_en src_en snk_en
+ clk_cmp state_2 state_1 state_0 done pass word_7 word_6 word_5 word_4 word_3 word_2
+ word_1 word_0

*---- Input pins ----------------------------------------------------------------
* One threshold at mid-rail: with in_low below in_high the bridge passes x between
* them, and Verilog counts 0 to x and x to 1 as two edges.
aadc  [clk rst_n test_en above_lo below_hi]  [dclk drst dtest dabove dbelow]  seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Pin loads from the kit's Liberty (typical), since the bridges themselves load nothing.
Cp_clk       clk       VSS  5f                      ; ICG clock pin
Cp_rst_n     rst_n     VSS  171f                    ; RESET_B of 33 flip-flops
Cp_test_en   test_en   VSS  4f                      ; synchroniser D and gate enable
Cp_above_lo  above_lo  VSS  3f                      ; verdict muxes
Cp_below_hi  below_hi  VSS  3f

*---- Sequencer -----------------------------------------------------------------
* Module timescale 1ns/1ps. The output delay stands for a kit flip-flop's clock to Q.
aseq  [dclk drst dtest dabove dbelow]
+     [dconv dsrc dsnk dclkc ds2 ds1 ds0 ddone dpass dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+     seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cr_testseq.vvp"]
+ delay=150p

*---- Output pins ---------------------------------------------------------------
adac  [dconv dsrc dsnk dclkc ds2 ds1 ds0 ddone dpass dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+     [conv_en src_en snk_en clk_cmp state_2 state_1 state_0 done pass
+      word_7 word_6 word_5 word_4 word_3 word_2 word_1 word_0]
+     seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends cr_testseq
