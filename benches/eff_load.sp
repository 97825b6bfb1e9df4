*-------------------------------------------------------------------------------
* eff_load.sp    Efficiency of cr_top at a load set by --at iload
*-------------------------------------------------------------------------------
.param t_run=3u
.include benches/eff_run.inc
.include benches/conv_ic.inc
.end
