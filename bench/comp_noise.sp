comp_noise: input-referred noise estimate and input capacitance
* ============================================================================
* comp_noise.sp -- comparator noise from .noise, input capacitance in reset
* ============================================================================

.param tper    = 31.25n
.param clkidle = 0
.param vhold   = 0
.param rhold   = 1e12
.param lhold   = 1e-12

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vss   vssa  0  0

* ---------------------------------------------------------------- clock
vclk   clkin  0  pulse({clkidle*vdd} {vdd} 2n 0.2n 0.2n {tper/2-0.2n} {tper})
xbclk  clk    clkin  vdda  vssa  sg13g2_buf_4

* ---------------------------------------------------------------- comparator and loads
vinp  inp    0     dc {vcm} ac 1
vinn  inn    0     dc {vcm}
xdut  inp    inn   clk   outp  outn  vdda  vssa  comparator
xlp   loadp  outp  vdda  vssa  sg13g2_buf_1
xln   loadn  outn  vdda  vssa  sg13g2_buf_1

* ---------------------------------------------------------------- integration bias
* The drain nodes are held at their mid-integration voltage for .noise
* through a DC-only path (1 ohm behind 1 MH). In the transient the path is
* 1 Tohm behind 1 pH, because a 1 MH inductor there kicks the drains far
* above the supply at the clock edge.
vhold  hold  0     {vhold}
rha    hold  ha    {rhold}
rhb    hold  hb    {rhold}
lha    ha    xdut.da  {lhold}
lhb    hb    xdut.db  {lhold}

* With the clock held high for .noise, the done latch has two states.
* The same DC-only path holds it clear, so that the tail conducts.
vclear clear 0     0
rclear clear hc    {rhold}
lclear hc    xdut.done  {lhold}

* The tail node floats on leakage while the comparator is reset, and the
* operating point finds it only from a start above the input.
.nodeset v(xdut.tail)=0.6

.csparam vsupply = {vdd}
.option method=gear reltol=1e-4
.save v(clk) v(xdut.xa) v(xdut.xb) v(xdut.da) i(vinp)

.control
set num_threads=1

* ---------------------------------------------------------------- input capacitance in reset
op
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(-i(vinp))/(2*pi*1e6)
print cin_ff

* ---------------------------------------------------------------- integration time
* Integration runs from the moment the drain nodes fall back through the
* supply until the latch nodes have fallen by 0.3 vdd in common mode. The
* channel charge of the input pair first lifts the drains above the supply
* as the tail turns on, and no noise is integrated then.
tran 10p 12n
let drainstart = vsupply - 0.02
let latchdrop = v(xdut.xa)[0] + v(xdut.xb)[0] - v(xdut.xa) - v(xdut.xb)
let swing = 0.6*vsupply
meas tran tstart when v(xdut.da)=drainstart fall=1
meas tran tlatch when latchdrop=swing rise=1
if (tstart > 0) & (tlatch > tstart)
  let tint = tlatch - tstart
  let tmid = (tlatch + tstart)/2
  meas tran vmid find v(xdut.da) at=$&tmid
  let fband = 1/(2*tint)
  set fstop = $&fband
  set vdrain = $&vmid
else
  echo "comp_noise: integration time not found"
  quit 1
end

* ---------------------------------------------------------------- noise at the integration bias
alterparam clkidle = 1
alterparam vhold = $vdrain
alterparam rhold = 1
alterparam lhold = 1e6
reset
save all
op
noise v(xdut.da, xdut.db) vinp dec 20 1k $fstop
let total = 1e6*inoise_total
set noiseval = $&total
setplot previous
let noise_uv = $noiseval
let density_nv = 1e9*inoise_spectrum[length(inoise_spectrum)-1]
let tint_ns = 1e9*tran1.tint
let vmid_v = tran1.vmid
print noise_uv density_nv tint_ns vmid_v
.endc
.end
