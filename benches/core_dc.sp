*-------------------------------------------------------------------------------
* core_dc.sp    LDO core alone, source-only then sink-only regulation
*-------------------------------------------------------------------------------
.include cells/cr_bias.sp

*---- Supply, reference, enables ------------------------------------------------
vsup    vin_src  0        {vdd}
rvin    vin_src  vin      1
vvref   vref_src 0        0.55
rvref   vref_src vref     1k
vsrcen  srcen_src 0       {vdd}
rsrcen  srcen_src src_en  50
vsnken  snken_src 0       0
rsnken  snken_src snk_en  50

*---- Core and bias -------------------------------------------------------------
xbias   vin  0  vbp  cr_bias
xcore   vin  0  vin  0  vout  fb  vref  vbp  src_en  snk_en  cr_ldo_core

*---- Output --------------------------------------------------------------------
vfb     vout  fb    0
cnode   vout  0     9n                                  ; stopped converter's C_node
iload   vout  0     {iload}                             ; drawn, source-only
ifeed   0     vout  0                                   ; fed in, sink-only

*---- Run -----------------------------------------------------------------------
.csparam vddc={vdd}
.csparam iloadc={iload}
.save v(vout)
.control
* each op makes a new plot, so the first result is carried in a control variable
op
let e_src = (v(vout) - 0.55) * 1000
set e_src_val = "$&e_src"

alter vsnken dc = $&vddc
alter vsrcen dc = 0
alter iload dc = 0
alter ifeed dc = $&iloadc
op
let e_snk = (v(vout) - 0.55) * 1000
let e_src = $e_src_val

let e_worst = e_snk
if abs(e_src) > abs(e_snk)
  let e_worst = e_src
end
echo "vout_src_err_mv = $&e_src"
echo "vout_snk_err_mv = $&e_snk"
echo "vout_err_mv = $&e_worst"
.endc
.end
