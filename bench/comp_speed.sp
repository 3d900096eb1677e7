comp_speed: firings, output hold and decision time over the common mode
* ============================================================================
* comp_speed.sp -- comparator timing at both speeds and over common mode
* ============================================================================

.param vin       = 0.44m
.param vstep     = 2m
.param tper      = 31.25n
.param tclk      = 5n
* The common-mode list spans the top plates' common mode as adc_dc prints it
* at the firing instants, 0.478 to 0.502 V over the three corners, with
* margin for the kick of the firing itself.
.param cm_low    = 0.45
.param cm_high   = 0.55
.param cm_points = 5
.param tseq      = 60n
.param tslow     = {tseq + 8*tper}
.param tstop     = {tslow + 24*tper + 2n}

* ---------------------------------------------------------------- supplies
vdda    vdda   0      {vdd}
vsense  vdda   vcomp  0
vss     vssa   0      0

* ---------------------------------------------------------------- decision clock
* One comparator clock of half a period, as the logic gives it.
vclk    clkin  0      pulse(0 {vdd} {tclk} 100p 100p {tper/2-100p} {tper} 1)
xbclk   clk    clkin  vdda  vssa  sg13g2_buf_4
cwclk   clk    vssa   12f

* ---------------------------------------------------------------- positive input
* Each comparator starts holding the opposite decision, so its SR latch
* must flip.
vpa     srcpa  0      {vcm+vin/2}
vna     srcna  0      {vcm-vin/2}
rpa     srcpa  inpa   10k
rna     srcna  inna   10k
xcpa    inpa   vssa   cap_cmim w=28.2u l=28.2u
xcna    inna   vssa   cap_cmim w=28.2u l=28.2u
xdut_a  inpa   inna   clk    outpa  outna  vcomp  vssa  comparator
xlpa    loadpa outpa  vdda   vssa   sg13g2_buf_1
xlna    loadna outna  vdda   vssa   sg13g2_buf_1

* ---------------------------------------------------------------- negative input
vpb     srcpb  0      {vcm-vin/2}
vnb     srcnb  0      {vcm+vin/2}
rpb     srcpb  inpb   10k
rnb     srcnb  innb   10k
xcpb    inpb   vssa   cap_cmim w=28.2u l=28.2u
xcnb    innb   vssa   cap_cmim w=28.2u l=28.2u
xdut_b  inpb   innb   clk    outpb  outnb  vdda   vssa  comparator
xlpb    loadpb outpb  vdda   vssa   sg13g2_buf_1
xlnb    loadnb outnb  vdda   vssa   sg13g2_buf_1

* ---------------------------------------------------------------- zero input
* With both inputs on one source the decision comes late or never, and
* the falling clock must end the firing.
vzc     srczc  0      {vcm}
rpc     srczc  inpc   10k
rnc     srczc  innc   10k
xcpc    inpc   vssa   cap_cmim w=28.2u l=28.2u
xcnc    innc   vssa   cap_cmim w=28.2u l=28.2u
xdut_c  inpc   innc   clk    outpc  outnc  vdda   vssa  comparator
xlpc    loadpc outpc  vdda   vssa   sg13g2_buf_1
xlnc    loadnc outnc  vdda   vssa   sg13g2_buf_1

* ---------------------------------------------------------------- sequence clock
* CLK rises at tseq + k*tper. Eight fast decisions, one a clock, are
* followed by three slow ones, each in the last of eight clocks. The
* logic's comp_clk follows CLK low by 10 ps and reaches the buffer with
* 100 ps edges.
vfast   seqa   0      pulse(0 {vdd} {tseq+tper/2+10p} 100p 100p {tper/2-100p} {tper} 8)
vslow   seqin  seqa   pulse(0 {vdd} {tslow+7.5*tper+10p} 100p 100p {tper/2-100p} {8*tper} 3)
xbseq   clkq   seqin  vdda  vssa  sg13g2_buf_4
cwseq   clkq   vssa   12f

* ---------------------------------------------------------------- sequence input
* The input changes sign at the rising CLK edge that takes each decision,
* as the DAC does.
vseqf   srcd   0      pulse({-vstep/2} {vstep/2} {tseq-100p} 200p 200p {tper-200p} {2*tper} 4)
vseqs   srcq   srcd   pulse(0 {vstep} {tslow-100p} 200p 200p {8*tper-200p} {16*tper} 2)
vpq     srcpq  srcq   {vcm}
vnq     srcnq  0      {vcm}
rpq     srcpq  inpq   10k
rnq     srcnq  innq   10k
xcpq    inpq   vssa   cap_cmim w=28.2u l=28.2u
xcnq    innq   vssa   cap_cmim w=28.2u l=28.2u
xdut_q  inpq   innq   clkq   outpq  outnq  vdda   vssa  comparator
xlpq    loadpq outpq  vdda   vssa   sg13g2_buf_1
xlnq    loadnq outnq  vdda   vssa   sg13g2_buf_1

* ---------------------------------------------------------------- initial state
.ic v(outpa)=0 v(outna)={vdd} v(outpb)={vdd} v(outnb)=0
.ic v(outpc)=0 v(outnc)={vdd} v(outpq)=0 v(outnq)={vdd}
* The tail node floats on leakage while the comparator is reset, and the
* operating point finds it only from a start near the reset state.
.nodeset v(xdut_a.tail)=0.6 v(xdut_a.da)={vdd} v(xdut_a.db)={vdd} v(xdut_a.xa)={vdd} v(xdut_a.xb)={vdd}
.nodeset v(xdut_b.tail)=0.6 v(xdut_b.da)={vdd} v(xdut_b.db)={vdd} v(xdut_b.xa)={vdd} v(xdut_b.xb)={vdd}
.nodeset v(xdut_c.tail)=0.6 v(xdut_c.da)={vdd} v(xdut_c.db)={vdd} v(xdut_c.xa)={vdd} v(xdut_c.xb)={vdd}
.nodeset v(xdut_q.tail)=0.6 v(xdut_q.da)={vdd} v(xdut_q.db)={vdd} v(xdut_q.xa)={vdd} v(xdut_q.xb)={vdd}

.csparam vsupply   = {vdd}
.csparam period    = {tper}
.csparam start     = {tclk}
.csparam seqstart  = {tseq}
.csparam slowstart = {tslow}
.csparam seqstop   = {tstop}
.csparam cmlow     = {cm_low}
.csparam cmhigh    = {cm_high}
.csparam cmpoints  = {cm_points}
.csparam nominal   = {vcm}
.csparam vdecide   = {vin}
.option method=gear reltol=1e-4
.save v(clk) v(outpa) v(outna) v(outpb) v(outnb) v(inpa) v(inna) i(vsense)
.save v(xdut_c.tailon) v(xdut_c.release)
.save v(clkq) v(outpq) v(outnq) v(xdut_q.tailon)

.control
set num_threads=1
let half = vsupply/2
let high = 0.9*vsupply
let low = 0.1*vsupply

* ---------------------------------------------------------------- decision time over common mode
let cmstep = (cmhigh - cmlow)/(cmpoints - 1)
let worst = 0
let missing = 0
let hung = 0
let i = 0
while i lt cmpoints
  let cm = cmlow + i*cmstep
  let up = cm + vdecide/2
  let down = cm - vdecide/2
  alter vpa dc = $&up
  alter vna dc = $&down
  alter vpb dc = $&down
  alter vnb dc = $&up
  alter vzc dc = $&cm
  tran 20p $&seqstart 0 0.1n
  let tread = start + period/2 - 0.5n
  let tlate = start + period/2 + 2n
  meas tran tclk when v(clk)=half rise=1
  meas tran tpa when v(outpa)=half rise=1
  meas tran tnb when v(outnb)=half rise=1
  meas tran vpa find v(outpa) at=$&tread
  meas tran vna find v(outna) at=$&tread
  meas tran vpb find v(outpb) at=$&tread
  meas tran vnb find v(outnb) at=$&tread
  meas tran tailc find v(xdut_c.tailon) at=$&tlate
  meas tran releasec find v(xdut_c.release) at=$&tlate
  if (vpa gt high) & (vna lt low) & (vnb gt high) & (vpb lt low) & (tpa gt tclk) & (tnb gt tclk)
    let slowest = 1e9*(max(tpa, tnb) - tclk)
    if slowest gt worst
      let worst = slowest
    end
    echo "common mode $&cm V: decision $&slowest ns"
  else
    let missing = missing + 1
    echo "common mode $&cm V: no decision"
  end
  if (tailc gt low) | (releasec gt low)
    let hung = hung + 1
  end

  * ------------------------------------------------------------ energy and kick
  * One whole period from the comparator's own supply at the corner's
  * common mode, reset included, and the dip of the input common mode.
  if abs(cm - nominal) lt 1m
    let tfrom = start - 1n
    let tto = tfrom + period
    let tend = start + period/2
    meas tran qcomp integ i(vsense) from=$&tfrom to=$&tto
    let inputcm = (v(inpa) + v(inna))/2
    meas tran cmbefore find inputcm at=$&tfrom
    meas tran cmdip min inputcm from=$&start to=$&tend
    set charge = $&qcomp
    let dipmv = 1e3*(cmbefore - cmdip)
    set dip = $&dipmv
  end
  let i = i + 1
end

* ---------------------------------------------------------------- sequence
tran 50p $&seqstop 0 0.2n
linearize v(clkq) v(outpq) v(outnq) v(xdut_q.tailon)
let dt = time[1] - time[0]
let npoints = length(time)
let fired = v(xdut_q.tailon) gt half
let clocked = v(clkq) gt half
let firerise = (fired[1,npoints-1] - fired[0,npoints-2]) gt 0
let clockrise = (clocked[1,npoints-1] - clocked[0,npoints-2]) gt 0
let nrises = mean(clockrise)*length(clockrise)

* firings in each comparator clock period, from 1 ns before its clock
* rises to 1 ns before the next, and before the first
let firings = vector(11)
let n = 0
while n lt 11
  if n lt 8
    let tfrom = seqstart + (n + 0.5)*period - 1n
  else
    let tfrom = slowstart + (8*(n - 8) + 7.5)*period - 1n
  end
  if n lt 7
    let tto = tfrom + period
  else
    if n lt 10
      let tto = slowstart + (8*(n - 7) + 7.5)*period - 1n
    else
      let tto = seqstop - 2*dt
    end
  end
  let i1 = floor(tfrom/dt)
  let i2 = floor(tto/dt)
  let firings[n] = mean(firerise[i1,i2])*(i2 - i1 + 1)
  let n = n + 1
end
let i2 = floor((seqstart + 0.5*period - 1n)/dt)
let early = mean(firerise[0,i2])*(i2 + 1)

* output steady from 2 ns before to 1 ns after each rising CLK edge, and
* the decision taken there
let glitches = 0
let wrong = 0
let edges = 0
let e = 1
while e le 32
  if e le 8
    let tedge = seqstart + e*period
    let sign = 1 - 2*((e - 1) - 2*floor((e - 1)/2))
  else
    let tedge = slowstart + (e - 8)*period
    let step = floor((e - 9)/8)
    let sign = 1 - 2*(step - 2*floor(step/2))
  end
  let i1 = floor((tedge - 2n)/dt)
  let i2 = floor((tedge + 1n)/dt)
  let swingp = vecmax(v(outpq)[i1,i2]) - vecmin(v(outpq)[i1,i2])
  let swingn = vecmax(v(outnq)[i1,i2]) - vecmin(v(outnq)[i1,i2])
  if (swingp gt low) | (swingn gt low)
    let glitches = glitches + 1
  end
  let held = v(outpq)[i2] - v(outnq)[i2]
  if ((e le 8) | (e - 8 - 8*floor((e - 8)/8) eq 0)) & (held*sign lt 0.8*vsupply)
    let wrong = wrong + 1
  end
  let edges = edges + 1
  let e = e + 1
end

* ---------------------------------------------------------------- result
if (missing eq 0) & (hung eq 0) & (nrises eq 11) & (worst gt 0) & (early eq 0)
  let decision_ns = worst
  let energy_pj = 1e12*$charge*vsupply
  let kick_mv = $dip
  let firings_min = vecmin(firings)
  let firings_max = vecmax(firings)
  let glitch_count = glitches
  let wrong_decisions = wrong
  print decision_ns energy_pj kick_mv firings_min firings_max glitch_count wrong_decisions edges
else
  echo "comp_speed: a decision is missing, a firing outlived its clock, or the clock count is off"
  quit 1
end
.endc
.end
