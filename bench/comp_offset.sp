comp_offset: decision threshold on a slow differential ramp
* ============================================================================
* comp_offset.sp -- comparator offset from a slow input ramp
* ============================================================================

.param tper   = 31.25n
.param tfirst = 10n
.param vspan  = 24m
.param tramp  = 1u

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vss   vssa  0  0

* ---------------------------------------------------------------- clock
* Evaluation is the second half of each period, as in the converter.
vclk   clkin  0  pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tper/2-0.2n} {tper})
xbclk  clk    clkin  vdda  vssa  sg13g2_buf_4

* ---------------------------------------------------------------- input ramp
* vspan is the differential span, -12 mV to +12 mV, which is 4 sigma at the
* 3 mV limit. Each decision sees a 0.75 mV step.
vp   srcp  0  pwl(0 {vcm-vspan/4} {tfirst} {vcm-vspan/4} {tfirst+tramp} {vcm+vspan/4})
vn   srcn  0  pwl(0 {vcm+vspan/4} {tfirst} {vcm+vspan/4} {tfirst+tramp} {vcm-vspan/4})
rp   srcp  inp  10k
rn   srcn  inn  10k
xcp  inp   vssa  cap_cmim w=28.2u l=28.2u
xcn  inn   vssa  cap_cmim w=28.2u l=28.2u

* ---------------------------------------------------------------- comparator and loads
xdut  inp    inn   clk   outp  outn  vdda  vssa  comparator
xlp   loadp  outp  vdda  vssa  sg13g2_buf_1
xln   loadn  outn  vdda  vssa  sg13g2_buf_1

.csparam vsupply = {vdd}
.csparam period  = {tper}
.csparam first   = {tfirst}
.csparam ramp    = {tramp}
.csparam span    = {vspan}
.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1
tran 0.1n 1.01u

* ---------------------------------------------------------------- decisions
* The input is read at each rising clock edge and the decision 0.5 ns
* before the falling edge, where the logic samples it.
linearize v(inp) v(inn) v(outp) v(outn)
let vdiff = v(inp) - v(inn)
let decision = v(outp) - v(outn)
let dt = time[1] - time[0]
let nedges = floor(ramp/period)
let k = 0
let last0 = -1
let vlast0 = 0
let vfirst1 = 0
let found = 0
let undecided = 0
while k < nedges
  let ie = floor((first + k*period)/dt + 0.5)
  let id = floor((first + k*period + period/2 - 0.5n)/dt + 0.5)
  let dk = decision[id]
  let vk = vdiff[ie]
  if abs(dk) < 0.5*vsupply
    let undecided = undecided + 1
  end
  if dk < -0.5*vsupply
    let last0 = k
    let vlast0 = vk
    let found = 0
  end
  if (dk > 0.5*vsupply) & (found = 0) & (last0 >= 0)
    let vfirst1 = vk
    let found = 1
  end
  let k = k + 1
end

* ---------------------------------------------------------------- result
* A threshold in the first or last step is outside the ramp, so it is
* not reported as an offset.
if (found = 1) & (last0 > 0) & (last0 < nedges - 2) & (undecided = 0)
  let offset_mv = 1e3*(vlast0 + vfirst1)/2
  let step_mv = 1e3*span*period/ramp
  print offset_mv step_mv
else
  echo "comp_offset: no single 0 to 1 transition inside the ramp"
end
.endc
.end
