*-------------------------------------------------------------------------------
* step.sp    One 0.5 to 1.5 mA load step on cr_top
*-------------------------------------------------------------------------------
* The load deck's first step alone, for the supplies at which 0.5 mA sits on the sink edge.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    pwl(0 0.5m 1.5u 0.5m 1.501u 1.5m)  ; 1 ns edge

*---- Run -----------------------------------------------------------------------
.save v(vout) i(vml)
.control
tran 0.2n 3.6u 0 1n
wrdata step.txt v(vout) i(vml)
.endc
.end
