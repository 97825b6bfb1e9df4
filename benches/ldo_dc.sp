*-------------------------------------------------------------------------------
* ldo_dc.sp    LDO regulation point on cr_top, converter stopped
*-------------------------------------------------------------------------------
.param conv_en=0 src_en=1 snk_en=0
.param op_src=1m op_snk=0                           ; the source-only point, also the guess's
.include benches/top_bench.inc
.include benches/stopped_op.inc

* Sparse, not the configuration's KLU: with the sink miswired (the sink_enable_net fault)
* KLU's stepping failed 8 of 20 operating points at ss_cold that Sparse solves.
.options sparse

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0     {vdd}
vfb    vout     fb    0
iload  vout     0     {op_src}                          ; source-only point
isrcl  0        vout  {op_snk}                          ; sink-only point

*---- Run -----------------------------------------------------------------------
* Each op makes a new plot, so the first result is carried across in a control variable.
* alterparam and reset move to the sink-only point with the EA guess for it.
.control
op
let e_src = (v(vout) - 0.55) * 1000
set e_src_val = "$&e_src"
alterparam src_en = 0
alterparam snk_en = 1
alterparam op_src = 0
alterparam op_snk = 0.5m
reset
op
let e_snk = (v(vout) - 0.55) * 1000
let e_src = $e_src_val
echo "vout_src_err_mv = $&e_src"
echo "vout_snk_err_mv = $&e_snk"
wrdata ldo_dc.txt e_src e_snk
.endc
.end
