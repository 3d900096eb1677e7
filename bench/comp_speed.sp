comp_speed: decision time and energy for a 0.44 mV input
* ============================================================================
* comp_speed.sp -- comparator decision time and energy at 0.25 LSB
* ============================================================================

.param vin  = 0.44m
.param tper = 31.25n
.param tclk = 5n

* ---------------------------------------------------------------- supplies
vdda    vdda  0      {vdd}
vsense  vdda  vcomp  0
vss     vssa  0      0

* ---------------------------------------------------------------- clock
vclk   clkin  0  pulse(0 {vdd} {tclk} 0.2n 0.2n {tper/2-0.2n} {tper})
xbclk  clk    clkin  vdda  vssa  sg13g2_buf_4

* ---------------------------------------------------------------- positive input
* Each comparator starts holding the opposite decision, so its SR latch
* must flip.
vpa    srcpa  0      {vcm+vin/2}
vna    srcna  0      {vcm-vin/2}
rpa    srcpa  inpa   10k
rna    srcna  inna   10k
xcpa   inpa   vssa   cap_cmim w=28.2u l=28.2u
xcna   inna   vssa   cap_cmim w=28.2u l=28.2u
xdut_a inpa   inna   clk    outpa  outna  vcomp  vssa  comparator
xlpa   loadpa outpa  vdda   vssa   sg13g2_buf_1
xlna   loadna outna  vdda   vssa   sg13g2_buf_1

* ---------------------------------------------------------------- negative input
vpb    srcpb  0      {vcm-vin/2}
vnb    srcnb  0      {vcm+vin/2}
rpb    srcpb  inpb   10k
rnb    srcnb  innb   10k
xcpb   inpb   vssa   cap_cmim w=28.2u l=28.2u
xcnb   innb   vssa   cap_cmim w=28.2u l=28.2u
xdut_b inpb   innb   clk    outpb  outnb  vdda   vssa  comparator
xlpb   loadpb outpb  vdda   vssa   sg13g2_buf_1
xlnb   loadnb outnb  vdda   vssa   sg13g2_buf_1

.ic v(outpa)=0 v(outna)={vdd} v(outpb)={vdd} v(outnb)=0

.csparam vsupply = {vdd}
.csparam period  = {tper}
.csparam start   = {tclk}
.option method=gear reltol=1e-4
.save v(clk) v(outpa) v(outna) v(outpb) v(outnb) i(vsense)

.control
set num_threads=1
tran 10p 40n

* ---------------------------------------------------------------- decision time
let half = vsupply/2
let tread = start + period/2 - 0.5n
meas tran tclk when v(clk)=half rise=1
meas tran tpa when v(outpa)=half rise=1
meas tran tnb when v(outnb)=half rise=1
meas tran vpa find v(outpa) at=$&tread
meas tran vna find v(outna) at=$&tread
meas tran vpb find v(outpb) at=$&tread
meas tran vnb find v(outnb) at=$&tread

* ---------------------------------------------------------------- energy
* One whole period from the comparator's own supply, reset included.
let tfrom = start - 1n
let tto = tfrom + period
meas tran qcomp integ i(vsense) from=$&tfrom to=$&tto

* ---------------------------------------------------------------- result
let high = 0.9*vsupply
let low = 0.1*vsupply
if (vpa > high) & (vna < low) & (vnb > high) & (vpb < low) & (tpa > tclk) & (tnb > tclk) & (qcomp > 0)
  let decision_ns = 1e9*(max(tpa, tnb) - tclk)
  let energy_pj = 1e12*qcomp*vsupply
  print decision_ns energy_pj
else
  echo "comp_speed: a decision is missing or wrong at the clock fall"
  quit 1
end
.endc
.end
