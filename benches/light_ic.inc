*-------------------------------------------------------------------------------
* light_ic.inc    Settled state of the running regulator at 0.5 mA
*-------------------------------------------------------------------------------
* VOUT and EA are the averages over the last 0.96 us of a 5 us run at 0.5 mA at each
* corner's own supply. At tt and ff_hot the sink carries the converter's surplus (0.45 and
* 1.42 mA), and at ss_cold the source carries 0.65 mA. The corners are told apart by their
* supply (ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V), and any other supply takes the nearest
* corner's levels. The post scripts refuse a first plateau that still moves.
*
* The cells start parked with each flying capacitor across VOUT, as the counter's reset
* leaves them. The compensation node needs no .ic because R_z holds it at VSS in the
* operating point, as in the settled loop.

*---- Levels: ss_cold, tt, ff_hot in turn --------------------------------------
.param lt_vout = {vdd < 1.14 ? 0.54867 : (vdd > 1.26 ? 0.55205 : 0.55090)}  ; VOUT, FB
.param lt_ea   = {vdd < 1.14 ? 0.57817 : (vdd > 1.26 ? 0.36445 : 0.40768)}  ; OTA output

*---- Initial state -------------------------------------------------------------
.ic v(vout)={lt_vout} v(fb)={lt_vout} v(xtop.xldo.ea)={lt_ea}
.ic v(xtop.xconv.xs0.top)={lt_vout} v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)={lt_vout} v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)={lt_vout} v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)={lt_vout} v(xtop.xconv.xs3.bot)=0
