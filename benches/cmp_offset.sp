*-------------------------------------------------------------------------------
* cmp_offset.sp    Test comparator offset at both window edges
*-------------------------------------------------------------------------------

*---- Search -------------------------------------------------------------------
* FB stays at vcm while both window levels are bisected, each about its own trip
* point. Each run strobes twice: at the step before, so the latch holds that
* verdict and the cell carries its kick, then at the new level. approach = -1 or
* +1 puts every first strobe at the bottom or top of the span instead.
.param vcm      = 0.55                  ; FB, the window's centre
.param span     = 40m                   ; +/- about the centre
.param nstep    = 9                     ; 80 mV / 2^9 = 0.16 mV, against sigmas of 0.9-4.6 mV
.param half     = {pow(2, nstep - 1)}
.param q        = {span / half}         ; level step
.param approach = 0

*---- Timing -------------------------------------------------------------------
.param tstrobe1 = 10n                   ; rising edges
.param tgap     = 320n                  ; 11 input-filter tau at ss_cold
.param tstrobe2 = {tstrobe1 + tgap}
.param tmove    = {tstrobe1 + 15n}      ; window levels move, 1 ns edge
.param tread1   = {tstrobe1 + 14n}      ; latched, strobe low
.param tread2   = {tstrobe2 + 14n}
.param tstop    = {tstrobe2 + 15n}
.csparam vdd      = {vdd}
.csparam nstep    = {nstep}
.csparam half     = {half}
.csparam q        = {q}
.csparam approach = {approach}
.csparam tmove    = {tmove}
.csparam tread1   = {tread1}
.csparam tread2   = {tread2}

*---- Supply, FB and window levels ---------------------------------------------
* Each window level is vcm in series with a source for FB - VWIN, because alter
* takes six significant digits and would round 0.55 V + FB - VWIN coarser than q.
vsup   vsup    0       {vdd}
rsup   vsup    vin     1
vfb    fb_s    0       {vcm}
rfb    fb_s    fb      1                              ; VOUT, stiff
vcmlo  lo_c    0       {vcm}
vlo    lo_c    lo_s    pwl(0 {-span} {tmove} {-span} {tmove+1n} {span})
rlo    lo_s    vwin_lo 1k                             ; tester's source
vcmhi  hi_c    0       {vcm}
vhi    hi_c    hi_s    pwl(0 {-span} {tmove} {-span} {tmove+1n} {span})
rhi    hi_s    vwin_hi 1k

*---- Strobe -------------------------------------------------------------------
vck    ck_s    0       pulse(0 {vdd} {tstrobe1-50p} 100p 100p 9.9n {tgap})
rck    ck_s    clk_cmp 50

*---- Device under test and loads ----------------------------------------------
xdut   vin 0 fb vwin_lo vwin_hi clk_cmp above_lo below_hi cr_tcmp
cla    above_lo  0  5f                                ; one D input and wire
clb    below_hi  0  5f

* The latches start cleared. A failed operating point would leave them midway.
.ic v(xdut.qa)=0 v(xdut.qab)={vdd} v(xdut.qb)=0 v(xdut.qbb)={vdd}

* A decision close to a tie stopped on 'timestep too small' at VIN with the
* default reltol.
.option reltol=1e-4
.save v(above_lo) v(below_hi)
.tran 0.2n {tstop} 0 2n

.control
*---- Brackets in steps of q ---------------------------------------------------
* ABOVE_LO reads 0 at low_lo and 1 at high_lo. BELOW_HI reads 1 at low_hi and 0
* at high_hi. Step 0 checks both ends of the span, steps 1 to nstep bisect.
let low_lo     = -half
let high_lo    = half
let low_hi     = -half
let high_hi    = half
let last_lo    = -half
let last_hi    = -half
let next_lo    = half
let next_hi    = half
let verdict_lo = 0
let verdict_hi = 1
let first_lo   = 0
let first_hi   = 0
let above      = 0
let below      = 0
let level1     = 0
let level2     = 0
let tedge      = tmove + 1n
let read_v     = 0
let valid      = 0
let bad        = 0
let flipped_lo = vector(nstep + 1) * 0
let flipped_hi = vector(nstep + 1) * 0
let level_lo   = vector(nstep + 1) * 0
let level_hi   = vector(nstep + 1) * 0
let k          = 0

while k le nstep
  if k gt 0
    let next_lo = (low_lo + high_lo) / 2
    let next_hi = (low_hi + high_hi) / 2
    if approach ne 0
      let last_lo    = approach * half
      let last_hi    = approach * half
      let verdict_lo = approach gt 0
      let verdict_hi = approach lt 0
    end
    let level1 = last_lo * q
    let level2 = next_lo * q
    alter @vlo[pwl] = [ 0 $&level1 $&tmove $&level1 $&tedge $&level2 ]
    let level1 = last_hi * q
    let level2 = next_hi * q
    alter @vhi[pwl] = [ 0 $&level1 $&tmove $&level1 $&tedge $&level2 ]
  end
  run

*---- Verdicts, each near a rail -----------------------------------------------
  let read_v = vdd / 2
  meas tran read_v find v(above_lo) at=$&tread1
  let valid  = (read_v lt 0.2 * vdd) or (read_v gt 0.8 * vdd)
  let bad    = bad + (valid eq 0)
  let first_lo = read_v gt vdd / 2
  let read_v = vdd / 2
  meas tran read_v find v(below_hi) at=$&tread1
  let valid  = (read_v lt 0.2 * vdd) or (read_v gt 0.8 * vdd)
  let bad    = bad + (valid eq 0)
  let first_hi = read_v gt vdd / 2
  let read_v = vdd / 2
  meas tran read_v find v(above_lo) at=$&tread2
  let valid  = (read_v lt 0.2 * vdd) or (read_v gt 0.8 * vdd)
  let bad    = bad + (valid eq 0)
  let above = read_v gt vdd / 2
  let read_v = vdd / 2
  meas tran read_v find v(below_hi) at=$&tread2
  let valid  = (read_v lt 0.2 * vdd) or (read_v gt 0.8 * vdd)
  let bad    = bad + (valid eq 0)
  let below = read_v gt vdd / 2

*---- Bisection ----------------------------------------------------------------
* A first strobe that disagrees with the step before it, at the same level, gave
* a verdict that depends on what came before. history_mv is the largest distance
* of such a level from the trip point.
  if k eq 0
    let bad = bad + (first_lo ne 0) + (first_hi ne 1) + (above ne 1) + (below ne 0)
  else
    let flipped_lo[$&k] = first_lo ne verdict_lo
    let flipped_hi[$&k] = first_hi ne verdict_hi
    let level_lo[$&k]   = last_lo
    let level_hi[$&k]   = last_hi
    if above eq 1
      let high_lo = next_lo
    else
      let low_lo = next_lo
    end
    if below eq 1
      let low_hi = next_hi
    else
      let high_hi = next_hi
    end
  end
  let last_lo    = next_lo
  let last_hi    = next_hi
  let verdict_lo = above
  let verdict_hi = below

  if bad gt 0
    let k = nstep
  end
  let k = k + 1
end

*---- Figures ------------------------------------------------------------------
if bad gt 0
  echo "cmp_offset: a trip point outside the span, or a verdict off the rails"
  quit 1
end
let offset_lo = (low_lo + high_lo) / 2 * q * 1000
let offset_hi = (low_hi + high_hi) / 2 * q * 1000
echo "offset_mv = $&offset_lo"
echo "offset_hi_mv = $&offset_hi"
let history_lo = vecmax(flipped_lo * abs(level_lo - (low_lo + high_lo) / 2))
let history_hi = vecmax(flipped_hi * abs(level_hi - (low_hi + high_hi) / 2))
let history = history_lo
if history_hi gt history_lo
  let history = history_hi
end
let history = history * q * 1000
echo "history_mv = $&history"
.endc
.end
