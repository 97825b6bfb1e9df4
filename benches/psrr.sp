* psrr: cr_top at 1 mA, converter running. Settle with the tone off (two 2 us averages agree),
* then VIN = vdd + 20 mV sin(2 pi 1 MHz (t - 6 us)); skip 1 us; one 2 us window (2 tone periods,
* 25 switching periods): psrr_db = 20 log10(|VIN(1 MHz)| / |VOUT(1 MHz)|) (benches/post.py psrr;
* its --t-on in signoff/cumreg.toml is this deck's 6 us, and the script checks that they agree).
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc
vsup vin_src 0 sin({vdd} 20m 1meg 6u)
vfb vout fb 0
vml vout vl 0
iload vl 0 1m
.save v(vout) v(vin) v(vin_src)
.control
tran 0.2n 9u 0 1n
wrdata psrr.txt v(vout) v(vin) v(vin_src)
.endc
.end
