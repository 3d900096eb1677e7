slice_switch: break-before-make of precharge and crossbar in the largest and smallest bit slices
* ============================================================================
* slice_switch.sp -- gaps between precharge and crossbar conduction
* ============================================================================

.param tclock = 31.25n
.param edge   = 200p
.param e6     = 60n
.param e7     = {e6 + tclock}
.param e8     = {e6 + 2*tclock}
.param tstop  = {e8 + 15n}

.csparam e6 = {e6}
.csparam e7 = {e7}
.csparam tstop = {tstop}

* ---------------------------------------------------------------- supplies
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
* Precharge runs from power-up to edge 6. Every slice connects at edge 7,
* the earliest that the sequencer allows, bit 7 up and the others dn, and
* edge 8 ends the conversion: the requests fall as precharge rises.
vctl_pre  ctl_pre  0  pwl(0 0 10n 0 30n {vdd} {e6} {vdd} {e6+edge} 0 {e8} 0 {e8+edge} {vdd})
vctl_on   ctl_on   0  pwl(0 0 {e7} 0 {e7+edge} {vdd} {e8} {vdd} {e8+edge} 0)
vctl_off  ctl_off  0  0

* ---------------------------------------------------------------- interface cells
xdpre    precharge  ctl_pre  vdig 0 sg13g2_buf_4
xdup8    up8   ctl_off  vdig 0 sg13g2_buf_1
xddn8    dn8   ctl_on   vdig 0 sg13g2_buf_1
xdup7    up7   ctl_on   vdig 0 sg13g2_buf_1
xddn7    dn7   ctl_off  vdig 0 sg13g2_buf_1
xdup0    up0   ctl_off  vdig 0 sg13g2_buf_1
xddn0    dn0   ctl_on   vdig 0 sg13g2_buf_1

* ---------------------------------------------------------------- estimated wiring
cwpre    precharge  0  20f
cwup8    up8   0  10f
cwdn8    dn8   0  10f
cwup7    up7   0  10f
cwdn7    dn7   0  10f
cwup0    up0   0  10f
cwdn0    dn0   0  10f
* The array comes extracted, so only the links from its pins remain, as in
* sar_core.
cwtopp   topp   0  5f
cwtopn   topn   0  5f

* ---------------------------------------------------------------- array and slices
* The two largest slices carry the heaviest gate loads, and the 1-unit slice
* the lightest. The other capacitors of the array sit on VCM.
xarray  topp topn
+ botp8 botp7 vcm vcm vcm vcm vcm vcm botp0
+ botn8 botn7 vcm vcm vcm vcm vcm vcm botn0
+ resa8 resa7 vcm vcm vcm vcm vcm vcm resa0
+ resb8 resb7 vcm vcm vcm vcm vcm vcm resb0
+ vcm vssa  cap_array

xslice8  botp8 botn8 resa8 resb8  vrp vrn vcm  precharge up8 dn8  vdda vssa  bit_slice units=256
xslice7  botp7 botn7 resa7 resb7  vrp vrn vcm  precharge up7 dn7  vdda vssa  bit_slice units=128
xslice0  botp0 botn0 resa0 resb0  vrp vrn vcm  precharge up0 dn0  vdda vssa  bit_slice units=1

.option method=gear reltol=1e-4
.tran 50p {tstop} uic
.save v(vdda) v(vrp) v(vrn)

.control
set num_threads=1
set slices = ( 8 7 0 )
foreach k $slices
  save resa$k resb$k xslice{$k}.pre_p xslice{$k}.pre_n
  save xslice{$k}.up_p xslice{$k}.dn_p xslice{$k}.up_n xslice{$k}.dn_n
end
run

* ---------------------------------------------------------------- conduction
* A PMOS conducts once its gate is 0.2 V below its source (vrp, or resa for
* the crossbar), an NMOS once its gate is 0.2 V above vrn or resb. The gaps
* are taken between the last device of one group leaving conduction and the
* first of the other entering it, at edge 7 and at edge 8. Power-up is left
* out: while the supplies ramp, the crossbar PMOS gates lag their rising
* sources by more than 0.2 V for about 0.5 ns at slow_cold. That is before
* any conversion, whose first one is discarded anyway.
let bad = 1e30
let connect = vector(3)
let release = vector(3)
let overlaps = vector(3)
let j = 0
foreach k $slices
  let pon = (v(xslice{$k}.pre_p) lt v(vrp) - 0.2) | (v(xslice{$k}.pre_n) gt v(vrn) + 0.2)
  let xon = (v(xslice{$k}.up_p) lt v(resa$k) - 0.2) | (v(xslice{$k}.dn_p) lt v(resa$k) - 0.2)
  let xon = xon | (v(xslice{$k}.up_n) gt v(resb$k) + 0.2) | (v(xslice{$k}.dn_n) gt v(resb$k) + 0.2)
  let both = pon & xon
  let pre_off = bad
  let bar_on = bad
  let bar_off = bad
  let pre_on = bad
  let overlap = bad
  meas tran pre_off when pon=0.5 fall=1 from=e6
  meas tran bar_on when xon=0.5 rise=1 from=e6
  meas tran bar_off when xon=0.5 fall=1 from=e6
  meas tran pre_on when pon=0.5 rise=1 from=e7
  meas tran overlap integ both from=e6 to=tstop
  let connect[j] = bar_on - pre_off
  let release[j] = pre_on - bar_off
  let overlaps[j] = overlap
  let j = j + 1
end

* ---------------------------------------------------------------- report
let largest = vecmax(abs(connect)) + vecmax(abs(release)) + vecmax(abs(overlaps))
if largest lt 1e29
  let connect_gap_ns = 1e9*vecmin(connect)
  let release_gap_ns = 1e9*vecmin(release)
  let bbm_gap_ns = min(connect_gap_ns, release_gap_ns)
  let overlap_ps = 1e12*vecmax(overlaps)
  print bbm_gap_ns connect_gap_ns release_gap_ns overlap_ps
  let gap_256_ns = 1e9*release[0]
  let gap_1_ns = 1e9*release[2]
  print gap_256_ns gap_1_ns
else
  echo "slice_switch: a conduction edge is missing"
  quit 1
end
.endc
.end
