*-------------------------------------------------------------------------------
* cr_decap.sp    MOS gate decoupling on VOUT, under the MIM array
*-------------------------------------------------------------------------------
* PMOS with its gate on VSS: it leaks a third of an NMOS at ff_hot. L = 2u keeps the channel RC
* near 0.3 ns, which the quasi-static model does not show. Not a matched device, so m is used.
.subckt cr_decap VOUT VSS
xdec  VOUT  VSS  VOUT  VOUT  sg13_lv_pmos  w=200u  l=2u  ng=20  m=1866  ; 8.4 nF tt, C_node 9 nF
.ends cr_decap
