*-------------------------------------------------------------------------------
* top_bench.inc    Common bench around cr_top
*-------------------------------------------------------------------------------
* The including deck gives the supply on vin_src, the load on vout, the FB connection, and
* conv_en, src_en, snk_en (1 = on). CONV_EN rises at t_conv, so the counter leaves reset then,
* and the clock starts at t_clk.
.include cells/cr_conv.sp
.include cells/cr_top.sp
.param t_conv=5n t_clk=0

*---- Supply, clock, reference, windows -----------------------------------------
rvin   vin_src   vin      1                             ; supply wiring
vclk   clk_src   0        pulse(0 {vdd} {t_clk} 100p 100p 9.9n 20n)  ; 50 MHz
rclk   clk_src   clk      50
vvref  vref_src  0        0.55
rvref  vref_src  vref     1k
vwlo   wlo_src   0        0.525
rwlo   wlo_src   vwin_lo  1k
vwhi   whi_src   0        0.575
rwhi   whi_src   vwin_hi  1k

*---- Enables and strobe ----------------------------------------------------------
vconv  conv_src   0       pwl(0 0 {t_conv} 0 {t_conv+100p} {vdd*conv_en})
rconv  conv_src   conv_en 50
ven    en_src     0       {vdd}
ren    en_src     en      50
vsrcen srcen_src  0       {vdd*src_en}
rsrcen srcen_src  src_en  50
vsnken snken_src  0       {vdd*snk_en}
rsnken snken_src  snk_en  50
vclkc  clkc_src   0       0                             ; strobe idle, latches hold
rclkc  clkc_src   clk_cmp 50

*---- Regulator and its load decap ------------------------------------------------
cbench vout 0 200p
xtop   vin 0 vout fb vref clk conv_en en en en en src_en snk_en clk_cmp vwin_lo vwin_hi
+      above_lo below_hi cr_top
