*-------------------------------------------------------------------------------
* blk_skinv.sp    cr_skinv transfer sweep into cr_pass at 0.55 V
*-------------------------------------------------------------------------------
* cr_skinv and cr_pass are sub-blocks of the leaf cr_ldo_core, so they must be included here.
.include cells/cr_skinv.sp
.include cells/cr_pass.sp

*---- Supplies, measured apart --------------------------------------------------
VIN_S   VIN_S   0       {vdd}  ; inverters
RIN     VIN_S   VIN     1
VINB_S  VINB_S  0       {vdd}  ; cr_bias
RINB    VINB_S  VINB    1
VINP_S  VINP_S  0       {vdd}  ; pass devices
RINP    VINP_S  VINP    1

*---- Enables high, EA swept ----------------------------------------------------
VEN_S   VEN_S   0       {vdd}
RSRC    VEN_S   SRC_EN  50
RSNK    VEN_S   SNK_EN  50
VEA_S   VEA_S   0       0.5
REA     VEA_S   EA      1k

*---- Bias, inverter pair and pass devices --------------------------------------
xbias   VINB    0       VBP   cr_bias
xinv    VIN     0       EA    VBP  SRC_EN  SNK_EN  GP  GN  cr_skinv
VO      VOUT    0       0.55                                ; I(VO) = I_MP - I_MN
xpass   VINP    0       VINP  0    VOUT    GP      GN  cr_pass

.save v(EA) v(GP) v(GN) v(VIN_S) i(VIN_S) i(VINP_S) i(VO)

*---- Sweep and figures ---------------------------------------------------------
* The gates are diode-loaded and never swing rail to rail, so thresholds are read at 10 uA of
* pass current.
.control
op
let m_vdd = v(VIN_S)
set vddv = "$&m_vdd"
dc VEA_S 0 $vddv 0.5m
let isup = -i(VIN_S)
let imp = -i(VINP_S)
let imn = imp - i(VO)
* conduction edges
let m_vmp = -1
let m_vmn = -1
meas dc m_vmp when imp=10u rise=1
meas dc m_vmn when imn=10u fall=1
* gains
let ap = abs(deriv(v(GP))/deriv(v(EA)))
let an = abs(deriv(v(GN))/deriv(v(EA)))
let inp = (imp ge 0.25m) and (imp le 2m)
let inn = (imn ge 0.25m) and (imn le 2m)
let m_ainv = vecmax(ap*inp)
let m_ainvn = vecmax(an*inn)
if m_ainvn > m_ainv
  let m_ainv = m_ainvn
end
let m_aedge = vecmax(ap)
if vecmax(an) > m_aedge
  let m_aedge = vecmax(an)
end
* crowbar, neither pass device above 10 uA
let idle = (imp le 10u) and (imn le 10u)
let m_crow = 1e6*vecmax(isup*idle)
let m_i2 = -1
meas dc m_i2 find isup when imp=2m rise=1
* overlap
let both = imp
let lowmn = imn lt imp
let both = imp*(1-lowmn) + imn*lowmn
let m_ovl = 1e6*vecmax(both)
if m_vmp > 0 & m_vmn > 0
  let m_dead = 1000*(m_vmp - m_vmn)
  echo "vm_p_v = $&m_vmp"
  echo "vm_n_v = $&m_vmn"
  echo "dead_mv = $&m_dead"
end
echo "crowbar_ua = $&m_crow"
if m_i2 > 0
  let m_i2ua = 1e6*m_i2
  echo "isup_2ma_ua = $&m_i2ua"
end
echo "a_inv = $&m_ainv"
echo "a_inv_edge = $&m_aedge"
echo "overlap_ua = $&m_ovl"
.endc
.end
