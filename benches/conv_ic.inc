*-------------------------------------------------------------------------------
* conv_ic.inc    Converter's initial state for top-level transients
*-------------------------------------------------------------------------------
* Until CONV_EN rises every cell parks with Cfly across VOUT, so each flying capacitor starts
* charged to the output, near its running level of VIN/2.
.ic v(xtop.xconv.xs0.top)=0.55 v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)=0.55 v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)=0.55 v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)=0.55 v(xtop.xconv.xs3.bot)=0
.ic v(vout)=0.55 v(fb)=0.55
