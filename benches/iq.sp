*-------------------------------------------------------------------------------
* iq.sp    Input current of cr_top, no load, converter stopped
*-------------------------------------------------------------------------------
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0

*---- Run -----------------------------------------------------------------------
.save i(vsup)
.control
tran 0.2n 2.5u 0 1n
let iin = -i(vsup)
wrdata iq.txt iin
.endc
.end
