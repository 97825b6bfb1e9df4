* blk_bias -- cr_bias start-up from a 1 us supply ramp and its final bias levels
*
* VIN ramps 0 -> {vdd} in 1 us through 1 ohm. VBP and VBZ carry their real loads in the LDO core as
* gate-only devices (drain and source on the gate's reference rail, so they draw no current):
* VBP: the OTA tail and INV_N pull-up (20 units, sg13_lv_pmos W=80u L=2u) and INV_P's pull-up
*      (W=36u L=1u);
* VBZ: the triode R_z gate, sg13_lv_nmos W=0.9u L=6u.
* Figures: ibias_ua (total from VIN, end of run), vbp_v, vbz_v, t_start_us (last time the total bias
* current is outside 2 % of its final value).

VIN_S VIN_S 0 pwl(0 0 1u {vdd})
RIN VIN_S VIN 1
xbias VIN 0 VBP VBZ cr_bias
xLBP1 VIN VBP VIN VIN sg13_lv_pmos w=80u l=2u ng=20
xLBP2 VIN VBP VIN VIN sg13_lv_pmos w=36u l=1u ng=9
xLBZ 0 VBZ 0 0 sg13_lv_nmos w=0.9u l=6u ng=1

.save v(VBP) v(VBZ) v(VIN) i(VIN_S)

.control
tran 5n 10u
let ib = -i(VIN_S)
let m_ib = ib[length(ib)-1]
let m_vbp = v(VBP)[length(ib)-1]
let m_vbz = v(VBZ)[length(ib)-1]
let relerr = abs(ib - m_ib)/m_ib
let m_ts = -1
meas tran m_ts when relerr=0.02 fall=last
let m_ib_ua = 1e6*m_ib
echo "ibias_ua = $&m_ib_ua"
echo "vbp_v = $&m_vbp"
echo "vbz_v = $&m_vbz"
if m_ts > 0
  let m_ts_us = 1e6*m_ts
  echo "t_start_us = $&m_ts_us"
end
.endc
.end
