*-------------------------------------------------------------------------------
* loop_src_sweep.sp    Source loop gain at three loads, one run
*-------------------------------------------------------------------------------
* The mismatch rows judge each sample at 0.25, 0.5 and 1.5 mA in one run, which loads the
* models once instead of three times.
.param conv_en=0 src_en=1 snk_en=1
.param op_src=0.25m op_snk=0                        ; the source's load, also the guess's
.include benches/top_bench.inc
.include benches/stopped_op.inc

* Sparse, not the configuration's KLU: KLU's stepping failed 7 of 20 operating points of
* loop_snk_sweep at ss_cold that Sparse solves.
.options sparse

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0     {vdd}
vinj   fb       vout  dc 0  ac 1
iload  vout     0     {op_src}

*---- Run -----------------------------------------------------------------------
.control
* alterparam and reset set the load and the EA guess for it (benches/stopped_op.inc)
foreach load 0.25m 0.5m 1.5m
  alterparam op_src = $load
  reset
  ac dec 40 1k 1g
  let tl = -v(vout)/v(fb)
  wrdata loop_{$load}.txt real(tl) imag(tl)
end
.endc
.end
