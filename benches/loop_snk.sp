* loop_snk: cr_top, converter stopped, sink device regulating: {isrc} (0.5 or 1.5 mA) is sourced into VOUT.
* The loop is broken between VOUT and FB by a series AC source (FB is a port of cr_top): the DC
* point is the loop's own, and T = -v(vout)/v(fb) (the FB pin is a gate: no loading to correct).
* benches/post.py loop prints fc_hz and pm_deg.
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
vsup vin_src 0 {vdd}
vinj fb vout dc 0 ac 1
isrcl 0 vout {isrc}
.control
ac dec 40 1k 1g
let tl = -v(vout)/v(fb)
wrdata loop.txt real(tl) imag(tl)
.endc
.end
