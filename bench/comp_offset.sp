comp_offset: comparator threshold by binary search over the input common mode
* ============================================================================
* comp_offset.sp -- comparator offset and its shift over common mode
* ============================================================================

.param tfirst     = 1n
.param tlast      = 15n
* The common-mode list spans the top plates' common mode as adc_dc prints it
* at the firing instants, 0.478 to 0.502 V over the three corners, with
* margin for the kick of the firing itself.
.param cm_low     = 0.45
.param cm_high    = 0.55
.param cm_points  = 5
.param wide       = 16m
.param wide_steps = 11
.param near       = 0.25m
.param near_steps = 5

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vss   vssa  0  0

* ---------------------------------------------------------------- clock
* A single comparator clock pulse, half of a 31.25 ns period.
vclk   clkin  0  pwl(0 0 {tfirst} 0 {tfirst+0.2n} {vdd})
xbclk  clk    clkin  vdda  vssa  sg13g2_buf_4

* ---------------------------------------------------------------- input
vp   srcp  0  {vcm}
vn   srcn  0  {vcm}
rp   srcp  inp  10k
rn   srcn  inn  10k
xcp  inp   vssa  cap_cmim w=28.2u l=28.2u
xcn  inn   vssa  cap_cmim w=28.2u l=28.2u

* ---------------------------------------------------------------- comparator and loads
xdut  inp    inn   clk   outp  outn  vdda  vssa  comparator
xlp   loadp  outp  vdda  vssa  sg13g2_buf_1
xln   loadn  outn  vdda  vssa  sg13g2_buf_1

* Every trial starts from the operating point with the clock low and the
* output latch holding a low decision.
.ic v(outp)=0 v(outn)={vdd}
* The tail node floats on leakage while the comparator is reset, and the
* operating point finds it, with some mismatch draws, only from a start
* near the reset state.
.nodeset v(xdut.tail)=0.6 v(xdut.da)={vdd} v(xdut.db)={vdd} v(xdut.xa)={vdd} v(xdut.xb)={vdd}

.csparam vsupply    = {vdd}
.csparam endtime    = {tlast}
.csparam cmlow      = {cm_low}
.csparam cmhigh     = {cm_high}
.csparam cmpoints   = {cm_points}
.csparam widespan   = {wide}
.csparam widesteps  = {wide_steps}
.csparam nearspan   = {near}
.csparam nearsteps  = {near_steps}
* trtol 3 as in the converter decks: at 7, 3 of 80 samples stopped with too
* small a timestep at the clock buffer (doc/failures.rst 2.10)
.option method=gear reltol=1e-4 trtol=3
.save v(outp) v(outn) v(xdut.done)

.control
set num_threads=1

* ---------------------------------------------------------------- common modes
* The list is searched outward from 0.5 V, each common mode around the
* threshold of its neighbour.
let cms = vector(cmpoints)
let offsets = vector(cmpoints)
let cmstep = (cmhigh - cmlow)/(cmpoints - 1)
let i = 0
while i lt cmpoints
  let cms[i] = cmlow + i*cmstep
  let i = i + 1
end
let start = 0
let i = 0
while i lt cmpoints
  if abs(cms[i] - 0.5) lt abs(cms[start] - 0.5)
    let start = i
  end
  let i = i + 1
end

* A trial ends as soon as the done latch is set.
let halfsupply = vsupply/2
set stoplevel = $&halfsupply
stop when v(xdut.done) > $stoplevel

let trials = 0
let widened = 0
let outside = 0
let up = cmpoints - start
let j = 0
while j le cmpoints
  * the first search is at 0.5 V over the wide span, then up, then down
  if j eq 0
    let k = -1
  end
  if (j gt 0) & (j le up)
    let k = start + j - 1
  end
  if j gt up
    let k = start - (j - up)
  end
  if k lt 0
    let cm = 0.5
    let center = 0
    let span = widespan
    let steps = widesteps
  else
    let cm = cms[k]
    if k gt start
      let center = offsets[k - 1]
    end
    if k lt start
      let center = offsets[k + 1]
    end
    if k eq start
      let center = nominal
    end
    let span = nearspan
    let steps = nearsteps
  end
  let attempt = 0
  if k eq start
    if abs(cm - 0.5) lt 1u
      let found = nominal
      let attempt = 2
    end
  end
  while attempt lt 2
    let low = center - span
    let high = center + span
    let n = 0
    while n lt steps
      let trial = (low + high)/2
      let plus = cm + trial/2
      let minus = cm - trial/2
      alter vp dc = $&plus
      alter vn dc = $&minus
      tran 0.1n $&endtime
      let last = length(v(outp)) - 1
      let held = v(outp)[last] - v(outn)[last]
      set decided = $&held
      setplot const
      destroy all
      if $decided gt 0
        let high = trial
      else
        let low = trial
      end
      let trials = trials + 1
      let n = n + 1
    end
    let found = (low + high)/2
    let resolution = 2*span/(2^steps)
    let edge = abs(found - center) gt span - 2*resolution

    * a threshold at either edge of the span is searched again, wider,
    * and one still at the edge is outside the search
    if edge & (k ge 0) & (attempt eq 0)
      let span = widespan/2
      let steps = widesteps
      let widened = widened + 1
      let attempt = 1
    else
      if edge
        let outside = outside + 1
      end
      let attempt = 2
    end
  end
  if k lt 0
    let nominal = found
  else
    let offsets[k] = found
  end
  let j = j + 1
end

* ---------------------------------------------------------------- result
print 1e3*cms 1e3*offsets
if outside eq 0
  let offset_mv = 1e3*nominal
  let offset_shift_mv = 1e3*(vecmax(offsets) - vecmin(offsets))
  let resolution_mv = 1e3*2*nearspan/(2^nearsteps)
  print offset_mv offset_shift_mv resolution_mv trials widened
else
  echo "comp_offset: a threshold lies outside the search span"
  quit 1
end
.endc
.end
