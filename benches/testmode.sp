*-------------------------------------------------------------------------------
* testmode.sp    Production test sequence on cr_ip, the tester's view
*-------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/cr_conv.sp
.include cells/cr_top.sp
.include cells/cr_ip.sp
.include benches/cr_testseq_cosim.inc
.include benches/normal_ic.inc

*---- Tester timing -------------------------------------------------------------
* SRC starts on the 19th clock edge after TEST_EN rises (17 qualifying samples and
* two of synchronising), at 0.56 us, and DONE rises a clock after the 527 dwell
* cycles, at 11.12 us. The tester reads the result in END, releases TEST_EN 0.54 us
* after DONE and loads the regulator with 1 mA, 100 ns late, for 1.2 us. The
* converter restarts once the low is qualified, 360 ns after TEST_EN falls.
.param t_reset   = 40n      ; RST_N released
.param t_test    = 200n     ; TEST_EN raised
.param t_release = 11.66u   ; TEST_EN dropped
.param t_lag     = 100n     ; tester load after a change
.param t_stop    = 12.96u
.param t_edge    = 100p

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
vrst   rst_src   0        pwl(0 0  {t_reset} 0  {t_reset+t_edge} {vdd})
rrst   rst_src   rst_n    50
vtest  test_src  0        pwl(0 0  {t_test} 0  {t_test+t_edge} {vdd}
+                             {t_release} {vdd}  {t_release+t_edge} 0)
rtest  test_src  test_en  50

*---- IP, load decap and sense --------------------------------------------------
cbench vout  0   200p
vfb    vout  fb  0
vml    vout  vl  0                                      ; load ammeter
xip    vin 0 vout fb vref clk rst_n test_en vwin_lo vwin_hi done pass
+      state_2 state_1 state_0 word_7 word_6 word_5 word_4 word_3 word_2 word_1 word_0
+      cr_ip

*---- Tester load by state ------------------------------------------------------
* The tester decodes STATE (Gray code): SRC 001 sinks 1 mA, SNK 011 sources 0.5 mA,
* OFF_SRC 111 sources 0.25 mA, OFF 110 sinks 0.5 mA; IDLE, END and the abort hops
* load nothing. The decode is a product of the bit levels, so a bit caught mid-edge
* gives no step; the RC sets 1 ns edges.
bs2    s2    0   v = v(state_2) / {vdd}
bs1    s1    0   v = v(state_1) / {vdd}
bs0    s0    0   v = v(state_0) / {vdd}
bsel   isel  0   v = 1.0 * (1 - v(s2)) * (1 - v(s1)) * v(s0)
+                  - 0.5 * (1 - v(s2)) * v(s1) * v(s0)
+                  - 0.25 * v(s2) * v(s1) * v(s0)
+                  + 0.5 * v(s2) * v(s1) * (1 - v(s0))

* The tester's load follows STATE 100 ns late, the lag that a tester is allowed. A load
* that lags by about 0.5 us leaves VOUT under the window at the SNK strobe.
tlag   isel  0     ilag  0  z0=50  td={t_lag}
rlag   ilag  0     50                                   ; matched end
blag   idel  0     v = v(ilag)
rsel   idel  iset  1k
csel   iset  0     0.45p                                ; 10-90 % in 1 ns
gload  vl    0     iset  0  1m                          ; mA per volt, sinks when positive

* The always-on domain stays on VOUT in test, held quiet: 20 uA, the most it may draw.
idom   vl    0     20u

* Normal mode again: the domain draws 1 mA more once TEST_EN has fallen
irel   vl    0     pwl(0 0  {t_release+t_lag} 0  {t_release+t_lag+1n} 1m)

*---- Initial state -------------------------------------------------------------
* Settled normal mode from benches/normal_ic.inc, typed one level down as in
* benches/modes.sp. Normal mode runs 0.56 us before SRC starts, and the post script
* checks that VOUT has stopped moving by then.
.ic v(vout)={nm_vout} v(fb)={nm_vout}
.ic v(xip.xtop.xldo.ea)={nm_ea} v(xip.xtop.xldo.gp)={nm_gp} v(xip.xtop.xldo.gn)={nm_gn}
.ic v(xip.xtop.xconv.xs0.top)={nm_vout} v(xip.xtop.xconv.xs0.bot)=0
.ic v(xip.xtop.xconv.xs1.top)={nm_vout} v(xip.xtop.xconv.xs1.bot)=0
.ic v(xip.xtop.xconv.xs2.top)={nm_vout} v(xip.xtop.xconv.xs2.bot)=0
.ic v(xip.xtop.xconv.xs3.top)={nm_vout} v(xip.xtop.xconv.xs3.bot)=0

* d_cosim holds every sequencer output at 0 until the reset has acted, 0.3 ns in, so the
* operating point would see the source and sink disabled and start them with a kick to
* VBP and EA that takes over 0.5 us to settle. SRC_EN and SNK_EN are typed at their IDLE
* level instead, and only a 0.5 ns dip is left.
.ic v(xip.src_en)={vdd} v(xip.snk_en)={vdd}

*---- Run -----------------------------------------------------------------------
.save v(vout) v(test_en) v(done) v(pass) v(word_7) v(word_6) v(word_5) v(word_4)
+     v(word_3) v(word_2) v(word_1) v(word_0) v(xip.conv_en) v(xip.src_en)
+     v(xip.snk_en) v(xip.clk_cmp) v(state_2) v(state_1) v(state_0) i(vml)
.tran 1n {t_stop} 0 1n
.control
* Any XSPICE device lowers trtol from 7 to 1 for the whole circuit. xtrtol keeps
* ngspice's default, as in every other bench.
set xtrtol=7
run
linearize v(vout) v(test_en) v(done) v(pass) v(word_7) v(word_6) v(word_5) v(word_4) v(word_3) v(word_2) v(word_1) v(word_0) v(xip.conv_en) v(xip.src_en) v(xip.snk_en) v(xip.clk_cmp) v(state_2) v(state_1) v(state_0) i(vml)
wrdata testmode.txt v(vout) v(test_en) v(done) v(pass) v(word_7) v(word_6) v(word_5) v(word_4) v(word_3) v(word_2) v(word_1) v(word_0) v(xip.conv_en) v(xip.src_en) v(xip.snk_en) v(xip.clk_cmp) v(state_2) v(state_1) v(state_0) i(vml)
.endc
.end
