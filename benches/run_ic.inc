*-------------------------------------------------------------------------------
* run_ic.inc    Settled state of the running regulator at 1 mA
*-------------------------------------------------------------------------------
* VOUT and EA as 1 mA settles them, by process and supply: the psrr bench's own corners
* after 4.4 us, and ss and ff at 1.2 V (the efficiency row, and near the dead-zone centre)
* after 7 us of the eff bench. The process comes from benches/process.inc. The cells start
* parked, each flying capacitor across VOUT.
.include benches/process.inc
.param ic_vout = {proc_ss ? (vdd < 1.14 ? 0.5482 : 0.5502) : (proc_ff ? (vdd > 1.26 ? 0.5510 : 0.5493) : 0.5491)}
.param ic_ea   = {proc_ss ? (vdd < 1.14 ? 0.6155 : 0.4571) : (proc_ff ? (vdd > 1.26 ? 0.3801 : 0.5389) : 0.5129)}

.ic v(xtop.xconv.xs0.top)={ic_vout} v(xtop.xconv.xs0.bot)=0
.ic v(xtop.xconv.xs1.top)={ic_vout} v(xtop.xconv.xs1.bot)=0
.ic v(xtop.xconv.xs2.top)={ic_vout} v(xtop.xconv.xs2.bot)=0
.ic v(xtop.xconv.xs3.top)={ic_vout} v(xtop.xconv.xs3.bot)=0
.ic v(vout)={ic_vout} v(fb)={ic_vout} v(xtop.xldo.ea)={ic_ea}
