*-------------------------------------------------------------------------------
* eff.sp    Efficiency of cr_top at 1 mA
*-------------------------------------------------------------------------------
.param iload=1m
.include benches/eff_run.inc
.end
