* ----------------------------------------------------------------------------
* bit_slice.spice    DAC bit switches with reservoir precharge
* ----------------------------------------------------------------------------

.subckt bit_slice botp botn resa resb vrp vrn vcm sample up dn vdda vssa units=256

* ---------------------------------------------------------------- widths (um)
.param wpp = {max(0.3, 16*units/256)}
.param wpn = {max(0.15, 5*units/256)}
.param wxp = {max(0.3, 4*units/256)}
.param wxn = {max(0.15, 1.8*units/256)}
.param wvn = {max(0.15, 1.4*sqrt(units/256))}
.param wvp = {wvn}
.param wln = 0.3
.param wlp = 0.6

* ------------------------------------------------------- junction geometry
.param app = {wpp*0.34e-12}  ppp = {2*(wpp+0.34)*1e-6}
.param apn = {wpn*0.34e-12}  ppn = {2*(wpn+0.34)*1e-6}
.param axp = {wxp*0.34e-12}  pxp = {2*(wxp+0.34)*1e-6}
.param axn = {wxn*0.34e-12}  pxn = {2*(wxn+0.34)*1e-6}
.param avn = {wvn*0.34e-12}  pvn = {2*(wvn+0.34)*1e-6}
.param avp = {wvp*0.34e-12}  pvp = {2*(wvp+0.34)*1e-6}
.param aln = {wln*0.34e-12}  pln = {2*(wln+0.34)*1e-6}
.param alp = {wlp*0.34e-12}  plp = {2*(wlp+0.34)*1e-6}

* ------------------------------------------------------------------ precharge
* The MSB pair gives about 300 ohm at slow_cold, small against the 2 kohm
* of the reference pins, and every width follows its reservoir.
xpre_p  resa  pre_p  vrp   vdda  sg13_lv_pmos w={wpp*1e-6} l=0.13u ng=1 as={app} ad={app} ps={ppp} pd={ppp}
xpre_n  resb  pre_n  vrn   vssa  sg13_lv_nmos w={wpn*1e-6} l=0.13u ng=1 as={apn} ad={apn} ps={ppn} pd={ppn}

* ---------------------------------------------------------------- VCM switches
* Width grows with the square root of units. The NMOS alone conducts at
* slow_cold, and narrow fingers lose drive, so the smaller bits need more
* than their share to reset within sampling. It is kept no wider because
* the NMOS on the low plate leaks from vcm into the connected reservoir.
xvcm_pn botp  vcm_n  vcm   vssa  sg13_lv_nmos w={wvn*1e-6} l=0.13u ng=1 as={avn} ad={avn} ps={pvn} pd={pvn}
xvcm_pp botp  vcm_p  vcm   vdda  sg13_lv_pmos w={wvp*1e-6} l=0.13u ng=1 as={avp} ad={avp} ps={pvp} pd={pvp}
xvcm_nn botn  vcm_n  vcm   vssa  sg13_lv_nmos w={wvn*1e-6} l=0.13u ng=1 as={avn} ad={avn} ps={pvn} pd={pvn}
xvcm_np botn  vcm_p  vcm   vdda  sg13_lv_pmos w={wvp*1e-6} l=0.13u ng=1 as={avp} ad={avp} ps={pvp} pd={pvp}

* ------------------------------------------------------------------- crossbar
* Every path is two devices in series, so that the off pair across a
* connected reservoir leaks through a stack. The MSB step settles in about
* 1 ns at slow_cold. The NMOS pairs have about the PMOS pairs' resistance,
* so a common-mode kick on the floating top plates reaches both sides alike.
* At a third of that width the comparator's kick left 10 mV of differential
* on the top plates as it started to decide.
xup_p1  resa  up_p   mup_p vdda  sg13_lv_pmos w={wxp*1e-6} l=0.13u ng=1 as={axp} ad={axp} ps={pxp} pd={pxp}
xup_p2  mup_p up_p   botp  vdda  sg13_lv_pmos w={wxp*1e-6} l=0.13u ng=1 as={axp} ad={axp} ps={pxp} pd={pxp}
xup_n1  resb  up_n   mup_n vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xup_n2  mup_n up_n   botn  vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xdn_p1  resa  dn_p   mdn_p vdda  sg13_lv_pmos w={wxp*1e-6} l=0.13u ng=1 as={axp} ad={axp} ps={pxp} pd={pxp}
xdn_p2  mdn_p dn_p   botn  vdda  sg13_lv_pmos w={wxp*1e-6} l=0.13u ng=1 as={axp} ad={axp} ps={pxp} pd={pxp}
xdn_n1  resb  dn_n   mdn_n vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}
xdn_n2  mdn_n dn_n   botp  vssa  sg13_lv_nmos w={wxn*1e-6} l=0.13u ng=1 as={axn} ad={axn} ps={pxn} pd={pxn}

* ---------------------------------------------------------- crossbar drivers
* up_p and dn_p pull low only once vcm_p is high, which opens the VCM
* switches first. They float high for the few gate delays between a
* request and vcm_p rising, which is their safe level. The shared foot
* serves both, because up and dn are never high together.
xqu_p   up_p  up     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xqu_n   up_p  up     foot  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqd_p   dn_p  dn     vdda  vdda  sg13_lv_pmos w={wlp*1e-6} l=0.13u ng=1 as={alp} ad={alp} ps={plp} pd={plp}
xqd_n   dn_p  dn     foot  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
xqf_n   foot  vcm_p  vssa  vssa  sg13_lv_nmos w={wln*1e-6} l=0.13u ng=1 as={aln} ad={aln} ps={pln} pd={pln}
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
