slice_fast: bit slices on fast timing with the array and a firing comparator
* ============================================================================
* slice_fast.sp -- plate recovery, boosted gates and terminal stress
* ============================================================================

.param tclock = 31.25n
.param tfirst = 200n
.param edge   = 200p
.param lsb    = 1.753m
.param units_total = 540

* ---------------------------------------------------------------- supplies
* Supplies and pins rise together from zero, with the sampling switches in
* hold, so every latch and boosted node comes up from power-up.
vdda     vdda        0  pwl(0 0 10n 0 30n {vdd})
vdig     vdig        0  pwl(0 0 10n 0 30n {vdd})
vground  vssa        0  0
vrp_pin  vrp_source  0  pwl(0 0 10n 0 30n {vref})
vrn_pin  vrn_source  0  0
vcm_pin  vcm_source  0  pwl(0 0 10n 0 30n {vcm})
rrp      vrp_source  vrp  1k
rrn      vrn_source  vrn  1k
rcm      vcm_source  vcm  1k
cwire_vrp vrp  0  40f
cwire_vrn vrn  0  40f
cwire_vcm vcm  0  40f

* ---------------------------------------------------------------- sequence
* Clock edge n rises at tfirst + n*tclock. The reservoirs charge from
* power-up, the slices connect at 170 ns as in a conversion, and edge 0
* releases them and starts sampling, so that every boosted gate comes up as
* in a running converter. The sampling switches track once from 40 ns to
* 70 ns to set their latches.
* Sampling ends at edge 6, the MSB is decided in cycle 6, and slice k
* connects at edge 15 - k, dn for bits 8 to 6 and up for bit 5 (code 946,
* +0.85 of full scale). Edge 11 ends the conversion.
.param e0  = {tfirst}
.param e6  = {tfirst + 6*tclock}
.param e7  = {tfirst + 7*tclock}
.param e8  = {tfirst + 8*tclock}
.param e9  = {tfirst + 9*tclock}
.param e10 = {tfirst + 10*tclock}
.param e11 = {tfirst + 11*tclock}
.param tstop = {e11 + 25n}

.csparam lsb = {lsb}
.csparam units_total = {units_total}
.csparam e6 = {e6}

vctl_pre  ctl_pre  0  pwl(0 0 10n 0 30n {vdd} 165n {vdd} {165n+edge} 0 {e0} 0 {e0+edge} {vdd} {e6} {vdd} {e6+edge} 0 {e11} 0 {e11+edge} {vdd})
vctl_trk  ctl_trk  0  pwl(0 0 40n 0 {40n+edge} {vdd} 70n {vdd} {70n+edge} 0 {e0} 0 {e0+edge} {vdd} {e6} {vdd} {e6+edge} 0)
vctl_up8  ctl_up8  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_dn8  ctl_dn8  0  pwl(0 0 {e7} 0 {e7+edge} {vdd} {e11} {vdd} {e11+edge} 0)
vctl_up7  ctl_up7  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_dn7  ctl_dn7  0  pwl(0 0 {e8} 0 {e8+edge} {vdd} {e11} {vdd} {e11+edge} 0)
vctl_up6  ctl_up6  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_dn6  ctl_dn6  0  pwl(0 0 {e9} 0 {e9+edge} {vdd} {e11} {vdd} {e11+edge} 0)
vctl_up5  ctl_up5  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0 {e10} 0 {e10+edge} {vdd} {e11} {vdd} {e11+edge} 0)
vctl_dn5  ctl_dn5  0  0
vctl_upl  ctl_upl  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_dnl  ctl_dnl  0  0

* The comparator clock is high while CLK is low in each decision cycle, as
* sar_ctrl and sar_adc drive it.
vctl_comp ctl_comp 0  pulse(0 {vdd} {e6 + tclock/2} {edge} {edge} {tclock/2 - edge} {tclock} 5)

* ---------------------------------------------------------------- interface cells
xdtrk    track      ctl_trk   vdig 0 sg13g2_buf_2
xdpre    precharge  ctl_pre   vdig 0 sg13g2_buf_4
xdcomp   comp_clk   ctl_comp  vdig 0 sg13g2_buf_4
xdup8    up8        ctl_up8   vdig 0 sg13g2_buf_1
xddn8    dn8        ctl_dn8   vdig 0 sg13g2_buf_1
xdup7    up7        ctl_up7   vdig 0 sg13g2_buf_1
xddn7    dn7        ctl_dn7   vdig 0 sg13g2_buf_1
xdup6    up6        ctl_up6   vdig 0 sg13g2_buf_1
xddn6    dn6        ctl_dn6   vdig 0 sg13g2_buf_1
xdup5    up5        ctl_up5   vdig 0 sg13g2_buf_1
xddn5    dn5        ctl_dn5   vdig 0 sg13g2_buf_1
xdupl    upl        ctl_upl   vdig 0 sg13g2_buf_1
xddnl    dnl        ctl_dnl   vdig 0 sg13g2_buf_1

* ---------------------------------------------------------------- estimated wiring
* precharge also reaches four more slices in the converter than here, whose
* inputs are lumped with its wire.
cwtrk    track      0  12f
cwpre    precharge  0  28f
cwcomp   comp_clk   0  12f
cwup8    up8   0  10f
cwdn8    dn8   0  10f
cwup7    up7   0  10f
cwdn7    dn7   0  10f
cwup6    up6   0  10f
cwdn6    dn6   0  10f
cwup5    up5   0  10f
cwdn5    dn5   0  10f
* The array comes extracted, so only the links from its pins remain, as in
* sar_core.
cwtopp   topp   0  5f
cwtopn   topn   0  5f
cwbotp8  botp8  0  1f
cwbotn8  botn8  0  1f
cwbotp7  botp7  0  1f
cwbotn7  botn7  0  1f
cwbotp6  botp6  0  1f
cwbotn6  botn6  0  1f
cwbotp5  botp5  0  1f
cwbotn5  botn5  0  1f
cwbotpl  botpl  0  1f
cwbotnl  botnl  0  1f
cwresa8  resa8  0  1f
cwresb8  resb8  0  1f
cwresa7  resa7  0  1f
cwresb7  resb7  0  1f
cwresa6  resa6  0  1f
cwresb6  resb6  0  1f
cwresa5  resa5  0  1f
cwresb5  resb5  0  1f

* ---------------------------------------------------------------- array and slices
* Bits 4 to 0 share one plate node on each side, held by one slice that
* stays at VCM through the conversion. Its size is chosen so that its VCM
* switches are as wide as those of the five slices that it stands for
* (1.5 um).
xarray  topp topn
+ botp8 botp7 botp6 botp5 botpl botpl botpl botpl botpl
+ botn8 botn7 botn6 botn5 botnl botnl botnl botnl botnl
+ resa8 resa7 resa6 resa5 resal resal resal resal resal
+ resb8 resb7 resb6 resb5 resbl resbl resbl resbl resbl
+ vcm vssa  cap_array

xslice8  botp8 botn8 resa8 resb8  vrp vrn vcm  precharge up8 dn8  vdda vssa  bit_slice units=256
xslice7  botp7 botn7 resa7 resb7  vrp vrn vcm  precharge up7 dn7  vdda vssa  bit_slice units=128
xslice6  botp6 botn6 resa6 resb6  vrp vrn vcm  precharge up6 dn6  vdda vssa  bit_slice units=64
xslice5  botp5 botn5 resa5 resb5  vrp vrn vcm  precharge up5 dn5  vdda vssa  bit_slice units=32
xslicel  botpl botnl resal resbl  vrp vrn vcm  precharge upl dnl  vdda vssa  bit_slice units=256

* ---------------------------------------------------------------- input and sampling
* +0.85 of the typical full scale, through 1 kohm a side
vinp_pin inp_source  0  pwl(0 0 10n 0 30n {vcm + 0.397})
vinn_pin inn_source  0  pwl(0 0 10n 0 30n {vcm - 0.397})
rinp     inp_source  inp  1k
rinn     inn_source  inn  1k
cwire_inp inp  0  20f
cwire_inn inn  0  20f
xbootp   inp  topp  track  vcm  vdda vssa  bootstrap_switch
xbootn   inn  topn  track  vcm  vdda vssa  bootstrap_switch

* ---------------------------------------------------------------- comparator
xcomp    topp topn comp_clk compp compn vdda vssa comparator
xloadp   loadp  compp  vdig 0 sg13g2_buf_1
xloadn   loadn  compn  vdig 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 0.5n {tstop} uic
.save v(topp) v(topn) v(vcm) v(vdda) v(vssa) v(vrp) v(vrn) v(precharge) v(comp_clk)

.control
set num_threads=1

* ---------------------------------------------------------------- device table
* One row of four terminals for every device in bit_slice.spice, in its
* order: drain gate source bulk, and both plates twice for a capacitor.
* A device added there must be added here, and the count printed below
* must match it. Ports are the instance's nets, the rest its inner nodes.
set devices = ( xpre_p xpre_n xvcm_pn xvcm_pp xvcm_nn xvcm_np xup_p xdn_p )
set devices = ( $devices xup_n1 xup_n2 xdn_n1 xdn_n2 xqu_p xqu_n xqd_p xqd_n )
set devices = ( $devices xqf_n xqf_g xiu_p xiu_n xid_p xid_n xnv_p1 xnv_p2 )
set devices = ( $devices xnv_p3 xnv_p4 xnv_n1 xnv_n2 xnv_n3 xnv_n4 xiv_p xiv_n )
set devices = ( $devices xdl_p xdl_n xdl_r xdl_c xdb_p xdb_n xdc_p xdc_n )
set devices = ( $devices xgp_p1 xgp_p2 xgp_n1 xgp_n2 xbp xbd xk_p1 xk_p2 )
set devices = ( $devices xk_n1 xk_n2 xboost xbase xgl_p xgl_n xqs_p xqs_n1 )
set devices = ( $devices xqs_n2 xip_p xip_n )
set instances = ( 8 7 6 5 l )
foreach k $instances
  set s = xslice$k
  save {$s}.vcm_g {$s}.vcm_n {$s}.pre_p {$s}.pre_n
  save {$s}.up_p {$s}.dn_p {$s}.up_n {$s}.dn_n {$s}.mup_n {$s}.mdn_n {$s}.foot {$s}.footg
  save {$s}.g_low {$s}.nv1 {$s}.nv2 {$s}.nv3 {$s}.vcm_p {$s}.d1 {$s}.d1b {$s}.d2
  save {$s}.g_pre {$s}.gp_m {$s}.kk {$s}.kick {$s}.ns1 {$s}.dl_m
  save botp$k botn$k resa$k resb$k up$k dn$k
end

run

* ---------------------------------------------------------------- plate error at connection
* Each plate pair is read as its slice's request crosses half supply, before
* the crossbar moves. The error is referred to the top plate in LSB.
let half = v(vdda)[length(v(vdda))-1]/2
let bad = 1e30
let t8 = bad
let t7 = bad
let t6 = bad
let t5 = bad
meas tran t8 when v(dn8)=half rise=1
meas tran t7 when v(dn7)=half rise=1
meas tran t6 when v(dn6)=half rise=1
meas tran t5 when v(up5)=half rise=2
let across8 = v(botp8) - v(botn8)
let across7 = v(botp7) - v(botn7)
let across6 = v(botp6) - v(botn6)
let across5 = v(botp5) - v(botn5)
let d8 = bad
let d7 = bad
let d6 = bad
let d5 = bad
meas tran d8 find across8 at=t8
meas tran d7 find across7 at=t7
meas tran d6 find across6 at=t6
meas tran d5 find across5 at=t5

* ---------------------------------------------------------------- boosted gates
* Levels at the end of sampling, and the highest that any reaches.
let boost_max_v = 0
foreach k $instances
  let boost_max_v = max(boost_max_v, vecmax(v(xslice{$k}.vcm_g)))
end
let g8 = bad
let g7 = bad
let g6 = bad
let g5 = bad
let gl = bad
meas tran g8 find v(xslice8.vcm_g) at=e6
meas tran g7 find v(xslice7.vcm_g) at=e6
meas tran g6 find v(xslice6.vcm_g) at=e6
meas tran g5 find v(xslice5.vcm_g) at=e6
meas tran gl find v(xslicel.vcm_g) at=e6

* ---------------------------------------------------------------- scan every pair
* The table is built and scanned one instance at a time, since ngspice
* truncates a word list of every instance at once. max_gate_v covers the
* pairs that hold the gate (or the second plate).
let count = 0
foreach device $devices
  let count = count + 1
end
let listed = 0
let rows = 0
let worst = 0
let gate_worst = 0
set culprit = none
set across = none
foreach k $instances
  set s = xslice$k
  set bp = botp$k
  set bn = botn$k
  set ra = resa$k
  set rb = resb$k
  set up = up$k
  set dn = dn$k
  set terminals = ( )
  set terminals = ( $terminals $ra {$s}.pre_p vrp vdda )
  set terminals = ( $terminals $rb {$s}.pre_n vrn vssa )
  set terminals = ( $terminals $bp {$s}.vcm_g vcm vssa )
  set terminals = ( $terminals $bp {$s}.vcm_p vcm vdda )
  set terminals = ( $terminals $bn {$s}.vcm_g vcm vssa )
  set terminals = ( $terminals $bn {$s}.vcm_p vcm vdda )
  set terminals = ( $terminals $ra {$s}.up_p $bp vdda )
  set terminals = ( $terminals $ra {$s}.dn_p $bn vdda )
  set terminals = ( $terminals $rb {$s}.up_n {$s}.mup_n vssa )
  set terminals = ( $terminals {$s}.mup_n {$s}.up_n $bn vssa )
  set terminals = ( $terminals $rb {$s}.dn_n {$s}.mdn_n vssa )
  set terminals = ( $terminals {$s}.mdn_n {$s}.dn_n $bp vssa )
  set terminals = ( $terminals {$s}.up_p $up vdda vdda )
  set terminals = ( $terminals {$s}.up_p $up {$s}.foot vssa )
  set terminals = ( $terminals {$s}.dn_p $dn vdda vdda )
  set terminals = ( $terminals {$s}.dn_p $dn {$s}.foot vssa )
  set terminals = ( $terminals {$s}.foot {$s}.vcm_p {$s}.footg vssa )
  set terminals = ( $terminals {$s}.footg {$s}.g_low vssa vssa )
  set terminals = ( $terminals {$s}.up_n {$s}.up_p vdda vdda )
  set terminals = ( $terminals {$s}.up_n {$s}.up_p vssa vssa )
  set terminals = ( $terminals {$s}.dn_n {$s}.dn_p vdda vdda )
  set terminals = ( $terminals {$s}.dn_n {$s}.dn_p vssa vssa )
  set terminals = ( $terminals {$s}.nv1 $up vdda vdda )
  set terminals = ( $terminals {$s}.nv2 $dn {$s}.nv1 vdda )
  set terminals = ( $terminals {$s}.nv3 {$s}.up_n {$s}.nv2 vdda )
  set terminals = ( $terminals {$s}.vcm_n {$s}.dn_n {$s}.nv3 vdda )
  set terminals = ( $terminals {$s}.vcm_n $up vssa vssa )
  set terminals = ( $terminals {$s}.vcm_n $dn vssa vssa )
  set terminals = ( $terminals {$s}.vcm_n {$s}.up_n vssa vssa )
  set terminals = ( $terminals {$s}.vcm_n {$s}.dn_n vssa vssa )
  set terminals = ( $terminals {$s}.vcm_p {$s}.vcm_n vdda vdda )
  set terminals = ( $terminals {$s}.vcm_p {$s}.vcm_n vssa vssa )
  set terminals = ( $terminals {$s}.d1 {$s}.vcm_n vdda vdda )
  set terminals = ( $terminals {$s}.d1 {$s}.vcm_n {$s}.dl_m vssa )
  set terminals = ( $terminals {$s}.dl_m vdda vssa vssa )
  set terminals = ( $terminals {$s}.d1 vssa {$s}.d1 vssa )
  set terminals = ( $terminals {$s}.d1b {$s}.d1 vdda vdda )
  set terminals = ( $terminals {$s}.d1b {$s}.d1 vssa vssa )
  set terminals = ( $terminals {$s}.d2 {$s}.d1b vdda vdda )
  set terminals = ( $terminals {$s}.d2 {$s}.d1b vssa vssa )
  set terminals = ( $terminals {$s}.g_pre {$s}.vcm_n vdda vdda )
  set terminals = ( $terminals {$s}.g_pre {$s}.d1 vdda vdda )
  set terminals = ( $terminals {$s}.g_pre {$s}.vcm_n {$s}.gp_m vssa )
  set terminals = ( $terminals {$s}.gp_m {$s}.d1 vssa vssa )
  set terminals = ( $terminals {$s}.vcm_g {$s}.g_pre vrp vdda )
  set terminals = ( $terminals {$s}.vcm_g {$s}.vcm_p vssa vssa )
  set terminals = ( $terminals {$s}.kk {$s}.vcm_p vrp vdda )
  set terminals = ( $terminals {$s}.kick {$s}.d2 {$s}.kk vdda )
  set terminals = ( $terminals {$s}.kick {$s}.vcm_p vssa vssa )
  set terminals = ( $terminals {$s}.kick {$s}.d2 vssa vssa )
  set terminals = ( $terminals {$s}.vcm_g {$s}.kick {$s}.vcm_g {$s}.kick )
  set terminals = ( $terminals {$s}.vcm_g vssa {$s}.vcm_g vssa )
  set terminals = ( $terminals {$s}.g_low {$s}.vcm_g vdda vdda )
  set terminals = ( $terminals {$s}.g_low {$s}.vcm_g vssa vssa )
  set terminals = ( $terminals {$s}.pre_p precharge vdda vdda )
  set terminals = ( $terminals {$s}.pre_p precharge {$s}.ns1 vssa )
  set terminals = ( $terminals {$s}.ns1 {$s}.vcm_n vssa vssa )
  set terminals = ( $terminals {$s}.pre_n {$s}.pre_p vdda vdda )
  set terminals = ( $terminals {$s}.pre_n {$s}.pre_p vssa vssa )
  foreach node $terminals
    let listed = listed + 1
  end
  let rows = rows + count
  let j = 0
  foreach device $devices
    foreach first 1 2 3 4
      foreach second 1 2 3 4
        if $first lt $second
          let left = 4*j + $first
          let right = 4*j + $second
          set plus = $terminals[$&left]
          set minus = $terminals[$&right]
          let peak = vecmax(abs(v($plus) - v($minus)))
          if (($first eq 2) | ($second eq 2)) & (peak gt gate_worst)
            let gate_worst = peak
          end
          if peak gt worst
            let worst = peak
            set culprit = "$s $device"
            set across = "$plus $minus"
          end
        end
      end
    end
    let j = j + 1
  end
end

* ---------------------------------------------------------------- report
let measured = t8 + t7 + t6 + t5 + abs(d8) + abs(d7) + abs(d6) + abs(d5)
let measured = measured + g8 + g7 + g6 + g5 + gl
if (measured lt 1e29) & (listed eq 4*rows)
  let recovery_256_mv = 1e3*abs(d8)
  let recovery_128_mv = 1e3*abs(d7)
  let recovery_64_mv = 1e3*abs(d6)
  let recovery_32_mv = 1e3*abs(d5)
  let errors = vector(4)
  let errors[0] = abs(d8)*256/units_total/lsb
  let errors[1] = abs(d7)*128/units_total/lsb
  let errors[2] = abs(d6)*64/units_total/lsb
  let errors[3] = abs(d5)*32/units_total/lsb
  let recovery_lsb = vecmax(errors)
  print recovery_lsb recovery_256_mv recovery_128_mv recovery_64_mv recovery_32_mv
  print g8 g7 g6 g5 gl
  print boost_max_v
  echo "max_terminal_v = $&worst"
  echo "max_gate_v = $&gate_worst"
  echo "devices_scanned = $&rows"
  echo "worst device: $culprit across $across"
else
  echo "slice_fast: a measure failed or the device table is not four terminals a device"
  quit 1
end
.endc
.end
