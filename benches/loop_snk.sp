*-------------------------------------------------------------------------------
* loop_snk.sp    Sink loop gain on cr_top, converter stopped
*-------------------------------------------------------------------------------
* vinj breaks the loop between VOUT and FB; FB is a gate, so T = -v(vout)/v(fb) exactly.
.param conv_en=0 src_en=1 snk_en=1
.param op_src=0 op_snk={isrc}                        ; for the EA guess
.include benches/top_bench.inc
.include benches/stopped_op.inc

* Sparse, not the configuration's KLU: KLU's stepping failed 7 of 20 operating points of
* loop_snk_sweep at ss_cold that Sparse solves.
.options sparse

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0     {vdd}
vinj   fb       vout  dc 0  ac 1
isrcl  0        vout  {isrc}                            ; fed in by the tester

*---- Run -----------------------------------------------------------------------
.control
ac dec 40 1k 1g
let tl = -v(vout)/v(fb)
wrdata loop.txt real(tl) imag(tl)
.endc
.end
