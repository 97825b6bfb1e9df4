*-------------------------------------------------------------------------------
* modes.sp    Test-mode states on cr_top, entered from normal mode
*-------------------------------------------------------------------------------
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/normal_ic.inc

*---- Initial state -------------------------------------------------------------
.ic v(vout)={nm_vout} v(fb)={nm_vout}
.ic v(xtop.xldo.ea)={nm_ea} v(xtop.xldo.gp)={nm_gp} v(xtop.xldo.gn)={nm_gn}
.ic v(xtop.xconv.xs0.top)={nm_vout} v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)={nm_vout} v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)={nm_vout} v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)={nm_vout} v(xtop.xconv.xs3.bot)=0

*---- State schedule ------------------------------------------------------------
* Normal mode runs from its typed state until t_src, a clock edge. There the sequencer's
* registered enables drop CONV_EN and SNK_EN together. Each dwell after that is the
* sequencer's count of 20 ns cycles, so each state starts from the level the one before
* leaves. The post script refuses SRC or SNK when VOUT stays settled for less time than
* it took to settle, which checks the counts' 2x margin. The tester's load follows each
* state change 100 ns late, and the always-on domain draws its 20 uA throughout.
.param t_cycle   = 20n
.param n_src     = 76
.param n_snk     = 110
.param n_off_src = 136
.param n_off     = 205
.param t_src     = 0.4u     ; settled within 0.16 us of the typed start
.param t_snk     = {t_src + n_src * t_cycle}
.param t_off_src = {t_snk + n_snk * t_cycle}
.param t_off     = {t_off_src + n_off_src * t_cycle}
.param t_end     = {t_off + n_off * t_cycle}
.param t_lag     = 100n     ; tester load after a state change
.param t_edge    = 100p     ; enable edges
.param t_load    = 1n       ; load edges
.param t_strobe  = 40n      ; strobe rises this long before each state ends
.param t_high    = 10n

.csparam vdd_c       = {vdd}
.csparam t_conv_c    = {t_conv}
.csparam t_src_c     = {t_src}
.csparam t_snk_c     = {t_snk}
.csparam t_off_src_c = {t_off_src}
.csparam t_off_c     = {t_off}
.csparam t_end_c     = {t_end}
.csparam t_edge_c    = {t_edge}
.csparam t_strobe_c  = {t_strobe}
.csparam t_high_c    = {t_high}

*---- Supply, sense and tester load ---------------------------------------------
vsup  vin_src  0   {vdd}
vfb   vout     fb  0
vml   vout     vl  0

* Normal mode nothing, SRC sinks 1 mA, SNK sources 0.5 mA, OFF_SRC sources 0.25 mA,
* OFF sinks 0.5 mA
iload vl  0  pwl(0 0  {t_src+t_lag} 0  {t_src+t_lag+t_load} 1m
+                {t_snk+t_lag} 1m  {t_snk+t_lag+t_load} -0.5m
+                {t_off_src+t_lag} -0.5m  {t_off_src+t_lag+t_load} -0.25m
+                {t_off+t_lag} -0.25m  {t_off+t_lag+t_load} 0.5m)
idom  vl  0  20u

* State marker for the post script (0 to 4 V: normal, SRC, SNK, OFF_SRC, OFF); it loads nothing
vstate state 0 pwl(0 0  {t_src} 0  {t_src+t_edge} 1  {t_snk} 1  {t_snk+t_edge} 2
+                  {t_off_src} 2  {t_off_src+t_edge} 3  {t_off} 3  {t_off+t_edge} 4)

.save v(vout) i(vml) v(clk_cmp) v(above_lo) v(below_hi) v(state) v(vin) v(xtop.vinp) v(xtop.vssp)

*---- Enables and strobes -------------------------------------------------------
* top_bench.inc holds the enables and CLK_CMP as DC sources; they are given their
* state waveforms here, through the same 50 ohm.
.control
let conv_on  = t_conv_c + t_edge_c
let entry    = t_src_c + t_edge_c
let src_off  = t_snk_c + t_edge_c
let snk_on   = t_snk_c + t_edge_c
let snk_off  = t_off_src_c + t_edge_c
alter @vconv[pwl]  = [ 0 0  $&t_conv_c 0  $&conv_on $&vdd_c  $&t_src_c $&vdd_c  $&entry 0 ]
alter @vsrcen[pwl] = [ 0 $&vdd_c  $&t_snk_c $&vdd_c  $&src_off 0 ]
alter @vsnken[pwl] = [ 0 $&vdd_c  $&t_src_c $&vdd_c  $&entry 0  $&t_snk_c 0  $&snk_on $&vdd_c  $&t_off_src_c $&vdd_c  $&snk_off 0 ]

let s1 = t_snk_c - t_strobe_c
let s2 = t_off_src_c - t_strobe_c
let s3 = t_off_c - t_strobe_c
let s4 = t_end_c - t_strobe_c
let s1r = s1 + t_edge_c
let s2r = s2 + t_edge_c
let s3r = s3 + t_edge_c
let s4r = s4 + t_edge_c
let s1f = s1 + t_high_c
let s2f = s2 + t_high_c
let s3f = s3 + t_high_c
let s4f = s4 + t_high_c
let s1e = s1f + t_edge_c
let s2e = s2f + t_edge_c
let s3e = s3f + t_edge_c
let s4e = s4f + t_edge_c
alter @vclkc[pwl] = [ 0 0  $&s1 0 $&s1r $&vdd_c $&s1f $&vdd_c $&s1e 0  $&s2 0 $&s2r $&vdd_c $&s2f $&vdd_c $&s2e 0  $&s3 0 $&s3r $&vdd_c $&s3f $&vdd_c $&s3e 0  $&s4 0 $&s4r $&vdd_c $&s4f $&vdd_c $&s4e 0 ]

tran 0.5n $&t_end_c 0 2n
let imp = (v(vin) - v(xtop.vinp)) / 0.5
let imn = v(xtop.vssp) / 0.5
wrdata modes.txt v(vout) i(vml) v(clk_cmp) v(above_lo) v(below_hi) v(state) imp imn
.endc
.end
