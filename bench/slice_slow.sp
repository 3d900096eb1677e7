slice_slow: bit slices on slow timing, DAC step settling and reservoir droop
* ============================================================================
* slice_slow.sp -- step settling and droop of connected reservoirs
* ============================================================================

.param tclock = 31.25n
.param tstep  = {8*tclock}
.param edge   = 200p
.param lsb    = 1.753m
.param units_total = 540
.param hold   = 2.1u

* ---------------------------------------------------------------- supplies
* Supplies and pins rise together from zero, so every latch and boosted
* node comes up from power-up. The top plates float from the start and
* hold a mid-scale input.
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
* The reservoirs charge from power-up, the slices connect at 170 ns as in a
* conversion, and e0 releases them, so that every boosted gate comes up as
* in a running converter. Each phase then lasts eight clocks, but sampling
* is cut to 200 ns. Precharge ends at e6 and the MSB is decided in the next
* phase. Bit 8 connects up at e7 and bit 7 dn at e8, each at a
* rising clock edge, and both stay connected for hold after e8. The
* comparator fires only in the last clock of each phase, as sar_ctrl runs it
* in slow mode.
.param e0 = 200n
.param e6 = 400n
.param e7 = {e6 + tstep}
.param e8 = {e7 + tstep}
.param tstop = {e8 + hold + 100n}

.csparam lsb = {lsb}
.csparam units_total = {units_total}
.csparam e7 = {e7}
.csparam e8 = {e8}
.csparam tstep = {tstep}
.csparam tclock = {tclock}
.csparam hold = {hold}

vctl_pre  ctl_pre  0  pwl(0 0 10n 0 30n {vdd} 165n {vdd} {165n+edge} 0 {e0} 0 {e0+edge} {vdd} {e6} {vdd} {e6+edge} 0)
vctl_up8  ctl_up8  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0 {e7} 0 {e7+edge} {vdd})
vctl_dn8  ctl_dn8  0  0
vctl_up7  ctl_up7  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_dn7  ctl_dn7  0  pwl(0 0 {e8} 0 {e8+edge} {vdd})
vctl_upl  ctl_upl  0  pwl(0 0 170n 0 {170n+edge} {vdd} {e0} {vdd} {e0+edge} 0)
vctl_off  ctl_off  0  0
vctl_comp ctl_comp 0  pulse(0 {vdd} {e7 - tclock/2} {edge} {edge} {tclock/2 - edge} {tstep} 11)

* ---------------------------------------------------------------- interface cells
xdpre    precharge  ctl_pre   vdig 0 sg13g2_buf_4
xdcomp   comp_clk   ctl_comp  vdig 0 sg13g2_buf_4
xdup8    up8        ctl_up8   vdig 0 sg13g2_buf_1
xddn8    dn8        ctl_dn8   vdig 0 sg13g2_buf_1
xdup7    up7        ctl_up7   vdig 0 sg13g2_buf_1
xddn7    dn7        ctl_dn7   vdig 0 sg13g2_buf_1
xdupl    upl        ctl_upl   vdig 0 sg13g2_buf_1
xddnl    dnl        ctl_off   vdig 0 sg13g2_buf_1

* ---------------------------------------------------------------- estimated wiring
* precharge also reaches six more slices in the converter than here, whose
* inputs are lumped with its wire.
cwpre    precharge  0  30f
cwcomp   comp_clk   0  12f
cwup8    up8   0  10f
cwdn8    dn8   0  10f
cwup7    up7   0  10f
cwdn7    dn7   0  10f
* The array comes extracted, so only the links from its pins remain, as in
* sar_core.
cwtopp   topp   0  5f
cwtopn   topn   0  5f
cwbotp8  botp8  0  1f
cwbotn8  botn8  0  1f
cwbotp7  botp7  0  1f
cwbotn7  botn7  0  1f
cwbotpl  botpl  0  1f
cwbotnl  botnl  0  1f
cwresa8  resa8  0  1f
cwresb8  resb8  0  1f
cwresa7  resa7  0  1f
cwresb7  resb7  0  1f

* ---------------------------------------------------------------- array and slices
* Bits 6 to 0 share one plate node on each side, held by one slice that
* stays at VCM. Its size is chosen so that its VCM switches are as wide as
* those of the seven slices that it stands for (2.2 um).
xarray  topp topn
+ botp8 botp7 botpl botpl botpl botpl botpl botpl botpl
+ botn8 botn7 botnl botnl botnl botnl botnl botnl botnl
+ resa8 resa7 resal resal resal resal resal resal resal
+ resb8 resb7 resbl resbl resbl resbl resbl resbl resbl
+ vcm vssa  cap_array

xslice8  botp8 botn8 resa8 resb8  vrp vrn vcm  precharge up8 dn8  vdda vssa  bit_slice units=256
xslice7  botp7 botn7 resa7 resb7  vrp vrn vcm  precharge up7 dn7  vdda vssa  bit_slice units=128
xslicel  botpl botnl resal resbl  vrp vrn vcm  precharge upl dnl  vdda vssa  bit_slice units=368

* ---------------------------------------------------------------- comparator
xcomp    topp topn comp_clk compp compn vdda vssa comparator
xloadp   loadp  compp  vdig 0 sg13g2_buf_1
xloadn   loadn  compn  vdig 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 1n {tstop} uic
.save v(topp) v(topn) v(botp8) v(botn8) v(botp7) v(botn7) v(vdda)

.control
set num_threads=1
run

* ---------------------------------------------------------------- step settling
* The largest error from 12 ns after each connecting edge onwards is taken
* against the top-plate difference just before the comparator fires at the
* end of that phase.
let bad = 1e30
let top = v(topp) - v(topn)
let early8 = e7 + 12n
let late8 = e7 + tstep - tclock/2 - 1n
let early7 = e8 + 12n
let late7 = e8 + tstep - tclock/2 - 1n
let a8 = bad
let b8 = bad
let a7 = bad
let b7 = bad
meas tran b8 find top at=late8
meas tran b7 find top at=late7
let miss8 = abs(top - b8)
let miss7 = abs(top - b7)
meas tran a8 max miss8 from=early8 to=late8
meas tran a7 max miss7 from=early7 to=late7

* ---------------------------------------------------------------- droop
* Each reservoir's bottom-plate difference over hold, from 50 ns after the
* last connecting edge, referred to the top plate in LSB.
let across8 = v(botp8) - v(botn8)
let across7 = v(botp7) - v(botn7)
let from = e8 + 50n
let to = from + hold
let f8 = bad
let t8 = bad
let f7 = bad
let t7 = bad
meas tran f8 find across8 at=from
meas tran t8 find across8 at=to
meas tran f7 find across7 at=from
meas tran t7 find across7 at=to

* ---------------------------------------------------------------- report
let measured = abs(a8) + abs(b8) + abs(a7) + abs(b7) + abs(f8) + abs(t8) + abs(f7) + abs(t7)
if measured lt 1e29
  let settle_256_lsb = a8/lsb
  let settle_128_lsb = a7/lsb
  let settle_lsb = max(settle_256_lsb, settle_128_lsb)
  let droop_256_lsb = abs(t8 - f8)*256/units_total/lsb
  let droop_128_lsb = abs(t7 - f7)*128/units_total/lsb
  let droop_lsb = max(droop_256_lsb, droop_128_lsb)
  let step_256_mv = 1e3*abs(b8)
  print settle_lsb settle_256_lsb settle_128_lsb step_256_mv
  print droop_lsb droop_256_lsb droop_128_lsb
  * share of each reservoir's voltage lost over hold, for the real-number model
  let droop_share_256 = abs(t8 - f8)/abs(f8)
  let droop_share_128 = abs(t7 - f7)/abs(f7)
  let hold_us = 1e6*hold
  print droop_share_256 droop_share_128 hold_us
else
  echo "slice_slow: a measure failed"
  quit 1
end
.endc
.end
