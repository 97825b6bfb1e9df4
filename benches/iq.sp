*-------------------------------------------------------------------------------
* iq.sp    Input current of cr_ip, no load, converter stopped
*-------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/cr_conv.sp
.include cells/cr_top.sp
.include cells/cr_ip.sp
.include build/rtl/cr_testseq.spice
.include build/rtl/cr_testseq_end.inc

*---- Reaching the iq state -----------------------------------------------------
* In IDLE the sequencer holds CONV_EN high, so the stopped converter is the state
* the sequencer parks in at the end of a test: END with TEST_EN still high, CONV_EN
* low, both LDO devices enabled and the clock gated. The run starts there, its
* flip-flops set by cr_testseq_end.inc (make seq_end) and the comparator latches
* at the verdicts of a test with no tester load. The sequence itself is not run
* because its 547 clock periods from TEST_EN to DONE would cost over an hour and a
* half on the kit-cell netlist.
* RST_N is high from the start, since a reset would return the sequencer to IDLE.
.param t_stop  = 3.5u
.param t_edge  = 100p

*---- Supply, clock, reference, windows -----------------------------------------
vsup   vin_src   0        {vdd}
rvin   vin_src   vin      1                             ; supply wiring
vclk   clk_src   0        pulse(0 {vdd} 0 {t_edge} {t_edge} 9.9n 20n)  ; 50 MHz
rclk   clk_src   clk      50
vvref  vref_src  0        0.55
rvref  vref_src  vref     1k
vwlo   wlo_src   0        0.525
rwlo   wlo_src   vwin_lo  1k
vwhi   whi_src   0        0.575
rwhi   whi_src   vwin_hi  1k

*---- Reset and test request ----------------------------------------------------
vrst   rst_src   0        {vdd}
rrst   rst_src   rst_n    50
vtest  test_src  0        {vdd}
rtest  test_src  test_en  50

*---- IP, load decap and kick --------------------------------------------------
* From the initial state VOUT slides through the dead zone on the decap's leakage
* (0.3 mV/us at tt) and draws more current as it goes. A 50 uA kick from the tester
* first puts the source device on, which then holds VOUT against the leakage as in
* the noload bench; post.py iq refuses a window that VOUT moves across.
cbench vout  0   200p
vfb    vout  fb  0
vml    vout  vl  0                                      ; load ammeter
iload  vl    0   pwl(0 0  10n 0  11n 50u  0.6u 50u  0.601u 0)
xip    vin 0 vout fb vref clk rst_n test_en vwin_lo vwin_hi done pass
+      state_2 state_1 state_0 word_7 word_6 word_5 word_4 word_3 word_2 word_1 word_0
+      cr_ip

*---- Initial state -------------------------------------------------------------
* Cells parked with each flying capacitor across VOUT, as in benches/conv_ic.inc.
.ic v(xip.xtop.xconv.xs0.top)=0.55 v(xip.xtop.xconv.xs0.bot)=0
.ic v(xip.xtop.xconv.xs1.top)=0.55 v(xip.xtop.xconv.xs1.bot)=0
.ic v(xip.xtop.xconv.xs2.top)=0.55 v(xip.xtop.xconv.xs2.bot)=0
.ic v(xip.xtop.xconv.xs3.top)=0.55 v(xip.xtop.xconv.xs3.bot)=0
.ic v(vout)=0.55 v(fb)=0.55
.ic v(xip.xtop.xtcmp.qa)={vdd} v(xip.xtop.xtcmp.qab)=0
.ic v(xip.xtop.xtcmp.qb)={vdd} v(xip.xtop.xtcmp.qbb)=0

*---- Run -----------------------------------------------------------------------
* Both gmin stepping methods fail on this netlist before source stepping finds the
* operating point; going to source stepping at once saves 70 s and gives the same
* solution within 1 uV.
.option gminsteps=0
.save i(vsup) v(vout) v(done) i(vml)
.tran 1n {t_stop} 0 2n
.control
run
let iin = -i(vsup)
let iload = i(vml)
linearize iin v(vout) v(done) iload
wrdata iq.txt iin v(vout) v(done) iload
.endc
.end
