* ----------------------------------------------------------------------------
* bit_slice.spice    DAC bit switches with reservoir precharge
* ----------------------------------------------------------------------------

.subckt bit_slice botp botn resa resb vrp vrn vcm sample up dn vdda vssa units=256

* ---------------------------------------------------------------- widths (um)
* Every width follows the bit above a floor, and the slice's junctions on a
* connected plate and its reservoir terminal stay near 0.04 C_u a unit
* (9.3 fF at 256, 5.0 fF at 128, fast_hot), inside the bottom-plate load
* budget.
.param scale = {units/256}
.param wpp = {max(0.3, 6*scale)}     $ precharge pair about 800 ohm at slow_cold
.param wpn = {max(0.15, 2.6*scale)}
.param wxp = {max(0.3, 1.2*scale)}   $ crossbar PMOS at 0.26 um: a 256-unit step within 0.15 LSB in 12 ns at slow_cold
.param wxn = {max(0.15, 0.7*scale)}
.param wvn = {max(1.0, 2.5*scale)}   $ boosted VCM NMOS; the 1 um floor returns an idle plate kicked by a larger bit before the next firing, mismatch included
* The VCM NMOS gate leaks a connected reservoir in slow mode, so bits 8 and 7
* keep 2.5 um a 256 units (doc/failures.rst 6.6).
.param wvp = 0.3
.param wbp = {max(0.3, 0.6*scale)}
.param wln = 0.3
.param wlp = 0.6

* ------------------------------------------------------- junction geometry
* Wide devices take two fingers with the plate or reservoir side on the
* shared inner drain (kit rules: 0.34 um outer, 0.38 um inner diffusion).
.param ngpp = {wpp >= 1 ? 2 : 1}
.param ngpn = {wpn >= 1 ? 2 : 1}
.param ngvn = {wvn >= 1 ? 2 : 1}
.param ngxp = {wxp >= 1 ? 2 : 1}
.param adpp = {ngpp == 2 ? wpp*0.19e-12 : wpp*0.34e-12}
.param pdpp = {ngpp == 2 ? (wpp+0.76)*1e-6 : 2*(wpp+0.34)*1e-6}
.param aspp = {wpp*0.34e-12}
.param pspp = {ngpp == 2 ? (2*wpp+1.36)*1e-6 : 2*(wpp+0.34)*1e-6}
.param adpn = {ngpn == 2 ? wpn*0.19e-12 : wpn*0.34e-12}
.param pdpn = {ngpn == 2 ? (wpn+0.76)*1e-6 : 2*(wpn+0.34)*1e-6}
.param aspn = {wpn*0.34e-12}
.param pspn = {ngpn == 2 ? (2*wpn+1.36)*1e-6 : 2*(wpn+0.34)*1e-6}
.param advn = {ngvn == 2 ? wvn*0.19e-12 : wvn*0.34e-12}
.param pdvn = {ngvn == 2 ? (wvn+0.76)*1e-6 : 2*(wvn+0.34)*1e-6}
.param asvn = {wvn*0.34e-12}
.param psvn = {ngvn == 2 ? (2*wvn+1.36)*1e-6 : 2*(wvn+0.34)*1e-6}
.param adxp = {ngxp == 2 ? wxp*0.19e-12 : wxp*0.34e-12}
.param pdxp = {ngxp == 2 ? (wxp+0.76)*1e-6 : 2*(wxp+0.34)*1e-6}
.param asxp = {wxp*0.34e-12}
.param psxp = {ngxp == 2 ? (2*wxp+1.36)*1e-6 : 2*(wxp+0.34)*1e-6}
.param axn = {wxn*0.34e-12}  pxn = {2*(wxn+0.34)*1e-6}
.param avp = {wvp*0.34e-12}  pvp = {2*(wvp+0.34)*1e-6}
.param abp = {wbp*0.34e-12}  pbp = {2*(wbp+0.34)*1e-6}
.param aln = {wln*0.34e-12}  pln = {2*(wln+0.34)*1e-6}
.param alp = {wlp*0.34e-12}  plp = {2*(wlp+0.34)*1e-6}

* ------------------------------------------------------------- boost divider
* The kick lifts vcm_g by about a quarter of vrp above its vrp precharge.
* The divider is mostly MIM, so that the channels of the VCM switches move
* the boosted gate by no more than a quarter of a common-mode plate kick.
.param cnode = {max(9f, 12f*wvn)}   $ the ratio of bits 8 and 7, so every boosted gate reaches about 1.2 V
.param cboost = {0.17*cnode}
.param cbase = {max(2.2f, cnode - cboost - 1.5f - 7.8f*wvn)}
.param sboost = {(sqrt(0.0256 + 6*cboost*1e15) - 0.16)/3*1e-6}
.param sbase = {(sqrt(0.0256 + 6*cbase*1e15) - 0.16)/3*1e-6}

* ------------------------------------------------------------------ precharge
xpre_p  resa  pre_p  vrp   vdda  sg13_lv_pmos w={wpp*1e-6} l=0.13u ng={ngpp} as={aspp} ad={adpp} ps={pspp} pd={pdpp}
xpre_n  resb  pre_n  vrn   vssa  sg13_lv_nmos w={wpn*1e-6} l=0.13u ng={ngpn} as={aspn} ad={adpn} ps={pspn} pd={pdpn}

* ---------------------------------------------------------------- VCM switches
xvcm_pn botp  vcm_g  vcm   vssa  sg13_lv_nmos w={wvn*1e-6} l=0.13u ng={ngvn} as={asvn} ad={advn} ps={psvn} pd={pdvn}
xvcm_pp botp  vcm_p  vcm   vdda  sg13_lv_pmos w={wvp*1e-6} l=0.13u ng=1 as={avp} ad={avp} ps={pvp} pd={pvp}
xvcm_nn botn  vcm_g  vcm   vssa  sg13_lv_nmos w={wvn*1e-6} l=0.13u ng={ngvn} as={asvn} ad={advn} ps={psvn} pd={pdvn}
xvcm_np botn  vcm_p  vcm   vdda  sg13_lv_pmos w={wvp*1e-6} l=0.13u ng=1 as={avp} ad={avp} ps={pvp} pd={pvp}

* ------------------------------------------------------------------- crossbar
* The PMOS paths are single devices, since their gates rise to vdda, above
* any reservoir terminal, which holds them off. At the lowest supply that is
* only 80 mV beyond vrp, so they are drawn at twice the minimum length, which
* holds the slow-mode droop at ff, 1.08 V and 85 C (0.066 LSB at 0.13 um).
* The NMOS paths are stacked, because an off NMOS across a connected
* reservoir sits at zero gate drive.
xup_p   resa  up_p   botp  vdda  sg13_lv_pmos w={wxp*1e-6} l=0.26u ng={ngxp} as={asxp} ad={adxp} ps={psxp} pd={pdxp}
xdn_p   resa  dn_p   botn  vdda  sg13_lv_pmos w={wxp*1e-6} l=0.26u ng={ngxp} as={asxp} ad={adxp} ps={psxp} pd={pdxp}
xup_n1  resb  up_n   mup_n vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xup_n2  mup_n up_n   botn  vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xdn_n1  resb  dn_n   mdn_n vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xdn_n2  mdn_n dn_n   botp  vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}

* ---------------------------------------------------------- crossbar drivers
* up_p and dn_p pull low only once vcm_p is high and the boosted gate has
* fallen (g_low high), so the VCM switches open first. They float high for
* the few gate delays between a request and that point, which is their safe
* level. The shared foot serves both, because up and dn are never high
* together.
xqu_p   up_p  up     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xqu_n   up_p  up     foot  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqd_p   dn_p  dn     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xqd_n   dn_p  dn     foot  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqf_n   foot  vcm_p  footg vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqf_g   footg g_low  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xiu_p   up_n  up_p   vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xiu_n   up_n  up_p   vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xid_p   dn_n  dn_p   vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xid_n   dn_n  dn_p   vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

* ---------------------------------------------------------------- VCM driver
* A static NOR of the requests and of the crossbar NMOS gates, so the VCM
* switches close only after both crossbar gates have fallen below threshold.
xnv_p1  nv1   up     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xnv_p2  nv2   dn     nv1   vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xnv_p3  nv3   up_n   nv2   vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xnv_p4  vcm_n dn_n   nv3   vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xnv_n1  vcm_n up     vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xnv_n2  vcm_n dn     vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xnv_n3  vcm_n up_n   vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xnv_n4  vcm_n dn_n   vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xiv_p   vcm_p vcm_n  vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xiv_n   vcm_p vcm_n  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

* ------------------------------------------------------------ boosted gate
* When the bit returns to VCM, vcm_g first takes vrp through xbp, so the
* NMOS and PMOS act as an ordinary transmission gate while the plate comes
* back. Once d1 has fallen, a few ns later, xbp opens and the kick lifts
* vcm_g. Every level is drawn from vrp rather than vdda, so the boosted gate
* ends sampling between 1.18 V and 1.25 V at every supply and never passes
* 1.30 V, which keeps it below 1.32 V from the bulk at fast_hot. The boost
* needs a release to start, so the first conversion after power-up runs on
* the ordinary transmission gate.
*
* The long device of the delay has its gate on vdda, so that the edge of
* vcm_n cannot pull d1 below ground through its channel.
xdl_p   d1    vcm_n  vdda  vdda  sg13_lv_pmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xdl_n   d1    vcm_n  dl_m  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xdl_r   dl_m  vdda   vssa  vssa  sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ with xdl_c sets the delay before the boost
xdl_c   d1    vssa   cap_cmim w=4.5u l=4.5u   $ 31 fF
xdb_p   d1b   d1     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xdb_n   d1b   d1     vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xdc_p   d2    d1b    vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xdc_n   d2    d1b    vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

xgp_p1  g_pre vcm_n  vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xgp_p2  g_pre d1     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xgp_n1  g_pre vcm_n  gp_m  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xgp_n2  gp_m  d1     vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xbp     vcm_g g_pre  vrp   vdda  sg13_lv_pmos w={wbp*1e-6} l=0.13u ng=1 as={abp} ad={abp} ps={pbp} pd={pbp}
xbd     vcm_g vcm_p  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

* kick runs from vrp, so the boost tracks the precharge level
xk_p1   kk    vcm_p  vrp   vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xk_p2   kick  d2     kk    vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xk_n1   kick  vcm_p  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xk_n2   kick  d2     vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xboost  vcm_g kick   cap_cmim w={sboost} l={sboost}
xbase   vcm_g vssa   cap_cmim w={sbase} l={sbase}

* g_low rises only once vcm_g is well below the NMOS threshold
xgl_p   g_low vcm_g  vdda  vdda  sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgl_n   g_low vcm_g  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

* ---------------------------------------------------------- precharge driver
* pre_p pulls low only while sample and vcm_n are both high, so precharge
* waits for the crossbar to open. It floats high between sample rising and
* vcm_n rising, which keeps precharge off.
xqs_p   pre_p sample vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xqs_n1  pre_p sample ns1   vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqs_n2  ns1   vcm_n  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xip_p   pre_n pre_p  vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xip_n   pre_n pre_p  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}

.ends bit_slice
