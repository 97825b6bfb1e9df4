*-------------------------------------------------------------------------------
* edge_ic.inc    Settled state at 0.5 mA on the sink edge
*-------------------------------------------------------------------------------
* VOUT and EA at 0.5 mA and VIN = 1.166 V, each averaged over 0.96 us of a settling run at
* its corner once settled (ss_cold extrapolated by 0.01 mV from its slower tail). The sink
* carries 0.16, 0.11 and 0.03 mA at ss_cold, tt and ff_hot, just past the dead zone's edge.
*
* The supply is the same at every corner, so the corner is told apart by the process
* (benches/process.inc). Another temperature or supply starts away from its settled state,
* and the post script refuses a plateau before the step that moves.
*
* The cells start parked with each flying capacitor across VOUT, as the counter's reset
* leaves them. The compensation node needs no .ic because R_z holds it at VSS in the
* operating point, as in the settled loop.

*---- Levels: ss, ff, tt in turn ------------------------------------------------
.include benches/process.inc
.param eg_vout = {proc_ss ? 0.55042 : (proc_ff ? 0.55121 : 0.55074)}  ; VOUT, FB
.param eg_ea   = {proc_ss ? 0.45146 : (proc_ff ? 0.40266 : 0.41679)}  ; OTA output

*---- Initial state -------------------------------------------------------------
.ic v(vout)={eg_vout} v(fb)={eg_vout} v(xtop.xldo.ea)={eg_ea}
.ic v(xtop.xconv.xs0.top)={eg_vout} v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)={eg_vout} v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)={eg_vout} v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)={eg_vout} v(xtop.xconv.xs3.bot)=0
