*-------------------------------------------------------------------------------
* noload.sp    Output after a kick at no load, converter stopped
*-------------------------------------------------------------------------------
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc

*---- Supply and sense ----------------------------------------------------------
vsup  vin_src  0   {vdd}
vfb   vout     fb  0

*---- Kick ----------------------------------------------------------------------
* 50 uA for 1 us, 1 ns edges, then no load
vml   vout     vl  0
iload vl       0   pwl(0 0  0.5u 0  0.501u 50u  1.5u 50u  1.501u 0)

.save v(vout) i(vml)
.control
tran 0.5n 8u 0 2n
wrdata noload.txt v(vout) i(vml)
.endc
.end
