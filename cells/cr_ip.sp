*-------------------------------------------------------------------------------
* cr_ip.sp    Regulator with its test-mode sequencer
*-------------------------------------------------------------------------------
.subckt cr_ip VIN VSS VOUT FB VREF CLK RST_N TEST_EN VWIN_LO VWIN_HI DONE PASS
+ STATE_2 STATE_1 STATE_0 WORD_7 WORD_6 WORD_5 WORD_4 WORD_3 WORD_2 WORD_1 WORD_0

*---- Regulator -----------------------------------------------------------------
* EN0..EN3 are tied high until phase gating is added.
xtop   VIN  VSS  VOUT  FB  VREF  CLK  conv_en  VIN  VIN  VIN  VIN  src_en  snk_en
+      clk_cmp  VWIN_LO  VWIN_HI  above_lo  below_hi                  cr_top

*---- Sequencer -----------------------------------------------------------------
xseq   VIN  VSS  seq_clk  RST_N  TEST_EN  seq_above_lo  seq_below_hi
+      seq_conv_en  seq_src_en  seq_snk_en  seq_clk_cmp  STATE_2  STATE_1  STATE_0
+      DONE  PASS  WORD_7  WORD_6  WORD_5  WORD_4  WORD_3  WORD_2  WORD_1  WORD_0
+      cr_testseq

*---- Kit-cell buffers ----------------------------------------------------------
xbclk    seq_clk       CLK           VIN  VSS  sg13g2_buf_2      ; clock tap near the converter
xbconv   conv_en       seq_conv_en   VIN  VSS  sg13g2_buf_2      ; long lines into the analog
xbsrc    src_en        seq_src_en    VIN  VSS  sg13g2_buf_2
xbsnk    snk_en        seq_snk_en    VIN  VSS  sg13g2_buf_2
xbclkc   clk_cmp       seq_clk_cmp   VIN  VSS  sg13g2_buf_2
xbabove  seq_above_lo  above_lo      VIN  VSS  sg13g2_buf_1      ; short run to the logic
xbbelow  seq_below_hi  below_hi      VIN  VSS  sg13g2_buf_1

*---- Wire loads ----------------------------------------------------------------
Cw_seq_clk    seq_clk       VSS  20f                ; 100 um Metal2 to the ICG
Cw_conv_en    conv_en       VSS  60f                ; 300 um Metal2 to the Johnson counter
Cw_src_en     src_en        VSS  40f                ; 200 um Metal2 to the LDO core
Cw_snk_en     snk_en        VSS  40f
Cw_clk_cmp    clk_cmp       VSS  40f                ; 200 um Metal2 to the comparators
Cw_above_lo   above_lo      VSS  10f                ; 50 um from the latch to its buffer
Cw_below_hi   below_hi      VSS  10f
Cw_seq_above  seq_above_lo  VSS  20f                ; 100 um Metal2 into the logic
Cw_seq_below  seq_below_hi  VSS  20f
.ends cr_ip
