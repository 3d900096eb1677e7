comp_offset: comparator threshold by binary search over the input common mode
* ============================================================================
* comp_offset.sp -- comparator offset and its shift over common mode
* ============================================================================

.param tfirst     = 0.2n
.param tlast      = 15n
* The common-mode list spans the top plates' common mode as adc_dc prints it
* at the firing instants, 0.478 to 0.502 V over the three corners, with
* margin for the kick of the firing itself. cm_points = 1 searches the
* nominal common mode alone and prints no offset_shift_mv.
.param cm_nominal = 0.5
.param cm_low     = 0.45
.param cm_high    = 0.55
.param cm_points  = 5
* Each search tries the narrow span first and a wider one only when the
* threshold lands near an edge. Every span ends on the same step.
.param resolution = 15.625u
.param wide_first = 4m
.param wide       = 16m
.param near_first = 62.5u
.param near       = 0.25m

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vss   vssa  0  0

* ---------------------------------------------------------------- clock
* A single comparator clock pulse, half of a 31.25 ns period.
vclk   clkin  0  pwl(0 0 {tfirst} 0 {tfirst+0.2n} {vdd})
xbclk  clk    clkin  vdda  vssa  sg13g2_buf_4

* ---------------------------------------------------------------- breakpoints
* A corner every 0.2 ns while the latch flips keeps the step short there; a
* long step onto the flip sends the kit's PSP, which has no voltage limit,
* to NaN and the run stops with too small a timestep.
vdecide decide 0 pwl(0 0 1n 0 1.2n 1 1.4n 0 1.6n 1 1.8n 0 2n 1 2.2n 0 2.4n 1
+ 2.6n 0 2.8n 1 3n 0 3.2n 1 3.4n 0 3.6n 1 3.8n 0 4n 1 4.2n 0 4.4n 1 4.6n 0
+ 4.8n 1 5n 0 5.2n 1 5.4n 0 5.6n 1 5.8n 0 6n 1 6.2n 0 6.4n 1 6.6n 0 6.8n 1
+ 7n 0 7.2n 1 7.4n 0 7.6n 1 7.8n 0 8n 1 8.2n 0 8.4n 1 8.6n 0 8.8n 1 9n 0)

* ---------------------------------------------------------------- input
* Each trial starts settled from the operating point. Through 10 kohm the
* 28.2 um MIM (about 12 ns) holds the kick of the firing for the few ns of
* a decision, as the floating top plates do.
vp   srcp  0  {cm_nominal}
vn   srcn  0  {cm_nominal}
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
* near the reset state. The reset state of the control latches spares the
* operating point its gmin stepping.
.nodeset v(xdut.tail)=0.6 v(xdut.da)={vdd} v(xdut.db)={vdd} v(xdut.xa)={vdd} v(xdut.xb)={vdd}
+ v(xdut.sink)=0 v(xdut.clockb)={vdd} v(xdut.done)=0 v(xdut.doneb)={vdd} v(xdut.valid)=0
+ v(xdut.fire)=0 v(xdut.fireb)={vdd} v(xdut.tailon)=0 v(xdut.delayed)=0 v(xdut.delayedb)={vdd}
+ v(xdut.release)=0 v(xdut.lowa)=0 v(xdut.lowb)=0 v(xdut.higha)={vdd} v(xdut.highb)={vdd}
+ v(xdut.setpb)={vdd} v(xdut.setnb)={vdd}

.csparam vsupply    = {vdd}
.csparam endtime    = {tlast}
.csparam cmnominal  = {cm_nominal}
.csparam cmlow      = {cm_low}
.csparam cmhigh     = {cm_high}
.csparam cmpoints   = {cm_points}
.csparam finest     = {resolution}
.csparam widefirst  = {wide_first}
.csparam widespan   = {wide}
.csparam nearfirst  = {near_first}
.csparam nearspan   = {near}
* trtol 3: at 7, 3 of 80 samples stopped with too small a timestep at the
* clock buffer (doc/failures.rst 2.10). chgtol at ten times the default
* needs the breakpoints above; a threshold moves by one search step at most.
.option method=gear reltol=1e-4 trtol=3 chgtol=1e-13
.save v(outp) v(outn) v(xdut.done)

.control
set num_threads=1

* ---------------------------------------------------------------- common modes
let sweep = cmpoints gt 1
let cms = vector(cmpoints)
let offsets = vector(cmpoints)
let start = 0
if sweep
  let cmstep = (cmhigh - cmlow)/(cmpoints - 1)
  let i = 0
  while i lt cmpoints
    let cms[i] = cmlow + i*cmstep
    if abs(cms[i] - cmnominal) lt abs(cms[start] - cmnominal)
      let start = i
    end
    let i = i + 1
  end
end

* A trial ends as soon as the done latch is set.
let halfsupply = vsupply/2
set stoplevel = $&halfsupply
stop when v(xdut.done) > $stoplevel

let trials = 0
let widened = 0
let outside = 0
let undecided = 0
let up = cmpoints - start
let searches = 1
if sweep
  let searches = cmpoints + 1
end
let j = 0
while j lt searches
  * the nominal common mode first, then the list up from it and down
  * from it, each common mode around the threshold of its neighbour
  if j eq 0
    let k = -1
    let cm = cmnominal
    let center = 0
    let spans = vector(2)
    let spans[0] = widefirst
    let spans[1] = widespan
  else
    if j le up
      let k = start + j - 1
    else
      let k = start - (j - up)
    end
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
    let spans = vector(3)
    let spans[0] = nearfirst
    let spans[1] = nearspan
    let spans[2] = widespan/2
  end

  let stage = 0
  let searching = 1
  if k eq start
    if abs(cm - cmnominal) lt 1u
      let found = nominal
      let searching = 0
    end
  end
  while searching
    let span = spans[stage]
    let low = center - span
    let high = center + span
    let steps = floor(ln(2*span/finest)/ln(2) + 0.5)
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
      let fired = v(xdut.done)[last]
      set decided = $&held
      set latched = $&fired
      setplot const
      destroy all
      if $latched lt $stoplevel
        let undecided = undecided + 1
      end
      if $decided gt 0
        let high = trial
      else
        let low = trial
      end
      let trials = trials + 1
      let n = n + 1
    end
    let found = (low + high)/2

    * a threshold near either edge of the span is searched again over
    * the next one, and one near the edge of the last is outside
    let searching = 0
    if abs(found - center) gt span - 2*finest
      let stage = stage + 1
      if stage lt length(spans)
        let searching = 1
        let widened = widened + 1
      else
        let outside = outside + 1
      end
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
if undecided gt 0
  echo "comp_offset: a trial ended without a decision"
  quit 1
end
if outside gt 0
  echo "comp_offset: a threshold lies outside the search span"
  quit 1
end
let offset_mv = 1e3*nominal
let resolution_mv = 1e3*finest
print offset_mv resolution_mv trials widened
if sweep
  print 1e3*cms 1e3*offsets
  let offset_shift_mv = 1e3*(vecmax(offsets) - vecmin(offsets))
  print offset_shift_mv
end
.endc
.end
