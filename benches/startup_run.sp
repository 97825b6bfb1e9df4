*-------------------------------------------------------------------------------
* startup_run.sp    Power-up from a VIN ramp, converter running
*-------------------------------------------------------------------------------
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc

*---- Supply and load -----------------------------------------------------------
vsup  vin_src  0   pwl(0 0  {tramp} {vdd})
vfb   vout     fb  0
rload vout     0   1.1k     ; 0.5 mA at 0.55 V, nothing unpowered

*---- Run -----------------------------------------------------------------------
* CONV_EN rises 5 ns into the ramp (top_bench.inc), so the counter and the cells
* run from the lowest VIN on. The bias settles 1.2-1.9 us after the ramp, VOUT
* enters the window for good about 1 us after it at every corner and comes within
* 0.1 mV of its final level (tt) 3 us after it, where the run ends.
* The step is held to 1 ns: at 2 ns the run stopped at VIN = 0.52 V with the
* time step too small at node vin.
.save v(vout) v(vin)
.tran 0.5n {tramp+3u} 0 1n uic
.control
run
wrdata startup.txt v(vout) v(vin)
.endc
.end
