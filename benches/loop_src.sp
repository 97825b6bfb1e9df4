* loop_src: cr_top, converter stopped, source device regulating: a load of {iload} (0.5 or 1.5 mA) sinks from VOUT.
* The loop is broken between VOUT and FB by a series AC source (FB is a port of cr_top): the DC
* point is the loop's own, and T = -v(vout)/v(fb) (the FB pin is a gate: no loading to correct).
* benches/post.py loop prints fc_hz and pm_deg.
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
vsup vin_src 0 {vdd}
vinj fb vout dc 0 ac 1
iload vout 0 {iload}
.control
ac dec 40 1k 1g
let tl = -v(vout)/v(fb)
wrdata loop.txt real(tl) imag(tl)
.endc
.end
