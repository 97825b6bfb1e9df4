* Initial state of the converter for the top-level transients: until CONV_EN rises the counter is
* in reset and every cell parks (Cfly across VOUT, BOT at VSS), so each flying capacitor starts
* charged to the output, near its running level of VIN/2.
.ic v(xtop.xconv.xs0.top)=0.55 v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)=0.55 v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)=0.55 v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)=0.55 v(xtop.xconv.xs3.bot)=0
.ic v(vout)=0.55 v(fb)=0.55
