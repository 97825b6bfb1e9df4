*-------------------------------------------------------------------------------
* eff_load.sp    Efficiency of cr_top at a load set by --at iload
*-------------------------------------------------------------------------------
.include benches/eff_run.inc
.end
