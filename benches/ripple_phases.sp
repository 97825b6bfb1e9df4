*-------------------------------------------------------------------------------
* ripple_phases.sp    Output ripple of cr_top at 1 mA against active phases
*-------------------------------------------------------------------------------
* top_bench.inc ties EN0..EN3 to one source, so this deck carries the same bench with one enable
* source a cell. Cell k switches while k < {phases}; the others stay parked on VOUT.
.include cells/cr_conv.sp
.include cells/cr_top.sp
.param phases=4 t_stop=4u vout_ic=0.55 t_conv=5n

*---- Supply, clock, reference, windows -----------------------------------------
vsup   vin_src   0        {vdd}
rvin   vin_src   vin      1                             ; supply wiring
vclk   clk_src   0        pulse(0 {vdd} 0 100p 100p 9.9n 20n)  ; 50 MHz
rclk   clk_src   clk      50
vvref  vref_src  0        0.55
rvref  vref_src  vref     1k
vwlo   wlo_src   0        0.525
rwlo   wlo_src   vwin_lo  1k
vwhi   whi_src   0        0.575
rwhi   whi_src   vwin_hi  1k

*---- Enables and strobe ----------------------------------------------------------
vconv  conv_src   0       pwl(0 0 {t_conv} 0 {t_conv+100p} {vdd})
rconv  conv_src   conv_en 50
ven0   en0_src    0       {phases > 0 ? vdd : 0}
ren0   en0_src    en0     50
ven1   en1_src    0       {phases > 1 ? vdd : 0}
ren1   en1_src    en1     50
ven2   en2_src    0       {phases > 2 ? vdd : 0}
ren2   en2_src    en2     50
ven3   en3_src    0       {phases > 3 ? vdd : 0}
ren3   en3_src    en3     50
vsrcen srcen_src  0       {vdd}
rsrcen srcen_src  src_en  50
vsnken snken_src  0       {vdd}
rsnken snken_src  snk_en  50
vclkc  clkc_src   0       0                             ; strobe idle
rclkc  clkc_src   clk_cmp 50

*---- Regulator, load decap and load ----------------------------------------------
cbench vout  0    200p
xtop   vin 0 vout fb vref clk conv_en en0 en1 en2 en3 src_en snk_en clk_cmp vwin_lo vwin_hi
+      above_lo below_hi cr_top
vfb    vout  fb   0
vml    vout  vl   0                                     ; load ammeter
iload  vl    0    1m

*---- Initial state ---------------------------------------------------------------
* Every cell starts parked, Cfly across VOUT.
.ic v(xtop.xconv.xs0.top)={vout_ic} v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)={vout_ic} v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)={vout_ic} v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)={vout_ic} v(xtop.xconv.xs3.bot)=0
.ic v(vout)={vout_ic} v(fb)={vout_ic}

*---- Run -------------------------------------------------------------------------
* The pass currents are read across their 0.5 ohm straps in cr_top.
.save v(vout) i(vml) v(vin) i(vsup) v(xtop.vinp) v(xtop.vssp)
.tran 0.2n {t_stop} 0 1n
.control
run
let iin = -i(vsup)
let imp = (v(vin) - v(xtop.vinp)) / 0.5
let imn = v(xtop.vssp) / 0.5
wrdata ripple.txt v(vout) i(vml) v(vin) iin imp imn
.endc
.end
