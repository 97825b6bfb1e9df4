*-------------------------------------------------------------------------------
* step.sp    One 0.5 to 1.5 mA load step on cr_top
*-------------------------------------------------------------------------------
* The load deck's first step alone, for the supplies at which 0.5 mA sits on the sink edge.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/edge_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    pwl(0 0.5m 1.2u 0.5m 1.201u 1.5m)  ; 1 ns edge

*---- Run -----------------------------------------------------------------------
* The run starts from the settled 0.5 mA state, so 1.2 us at 0.5 mA give the post script
* its settled average, and the run ends 2.1 us after the step.
.save v(vout) i(vml)
.control
tran 0.2n 3.3u 0 1n
wrdata step.txt v(vout) i(vml)
.endc
.end
