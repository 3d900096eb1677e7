boot_settle -- full-scale steps through both bootstrap switches

* ============================================================================
* boot_settle.sp -- tracking settling and hold pedestal of both sides
* ============================================================================

* ---------------------------------------------------------------- supplies
* The supplies ramp up with sample low, and uic starts every node at zero,
* so the floating latch of each switch comes up from power-up and never from
* ngspice's fallback of the operating point.
vdda vdda 0 pwl(0 0 10n 0 30n {vdd})
vdig vdig 0 pwl(0 0 10n 0 30n {vdd})
vcm_pin vcm_source 0 {vcm}
rcm vcm_source vcm 1k
cwire_vcm vcm 0 50f    $ estimated wiring of the VCM net

* ---------------------------------------------------------------- inputs
* Each input steps in hold, so the next sampling window starts a full scale away.
vinp inp_source 0 pwl(0 0.05 300n 0.05 300.2n 0.95 800n 0.95 800.2n 0.05)
vinn inn_source 0 pwl(0 0.95 300n 0.95 300.2n 0.05 800n 0.05 800.2n 0.95)
rinp inp_source inp 1k
rinn inn_source inn 1k
cwire_inp inp 0 20f    $ estimated wiring from the pin
cwire_inn inn 0 20f    $ estimated wiring from the pin

* ---------------------------------------------------------------- sample phase
vclock clock 0 pulse(0 {vdd} 50n 200p 200p 187.3n 500n)
xdriver sample clock vdig 0 sg13g2_buf_2
cwire_sample sample 0 20f  $ estimated wiring from the logic

* ---------------------------------------------------------------- switches and top plates
xswitch_p inp outp sample vcm vdda 0 bootstrap_switch
xswitch_n inn outn sample vcm vdda 0 bootstrap_switch
xplate_p outp 0 cap_cmim w=28.7u l=28.7u
xplate_n outn 0 cap_cmim w=28.7u l=28.7u
ccomp_p outp 0 50f     $ comparator input
ccomp_n outn 0 50f     $ comparator input
cwire_p outp 0 15f     $ estimated wiring of the top plate
cwire_n outn 0 15f     $ estimated wiring of the top plate

.tran 50p 1260n uic
.save v(sample) v(outp) v(outn) i(vdda) v(vdda)

.control
set num_threads=1
run

* ---- sampling instants
let bad = 1e30
let supply = bad
meas tran supply find v(vdda) at=100n
let half = supply/2
let fall2 = bad
let fall3 = bad
meas tran fall2 when v(sample)=$&half fall=2
meas tran fall3 when v(sample)=$&half fall=3

* ---- settled value just ahead of each edge
let before2 = fall2 - 1n
let before3 = fall3 - 1n
let p2 = bad
let n2 = bad
let p3 = bad
let n3 = bad
meas tran p2 find v(outp) at=$&before2
meas tran n2 find v(outn) at=$&before2
meas tran p3 find v(outp) at=$&before3
meas tran n3 find v(outn) at=$&before3

* ---- held value after the edge
let after2 = fall2 + 20n
let after3 = fall3 + 20n
let hp2 = bad
let hn2 = bad
let hp3 = bad
let hn3 = bad
meas tran hp2 find v(outp) at=$&after2
meas tran hn2 find v(outn) at=$&after2
meas tran hp3 find v(outp) at=$&after3
meas tran hn3 find v(outn) at=$&after3

* ---- supply current of both switches over two periods
let current = bad
meas tran current avg i(vdda) from=250n to=1250n

let measured = abs(supply)+abs(fall2)+abs(fall3)+abs(p2)+abs(n2)+abs(p3)+abs(n3)
let measured = measured+abs(hp2)+abs(hn2)+abs(hp3)+abs(hn3)+abs(current)
if measured < 1e29
  let errors = vector(4)
  let errors[0] = abs(p2-0.95)
  let errors[1] = abs(n2-0.05)
  let errors[2] = abs(p3-0.05)
  let errors[3] = abs(n3-0.95)
  let settle = 1e3*vecmax(errors)
  let step_p2 = 1e3*(hp2-p2)
  let step_n2 = 1e3*(hn2-n2)
  let step_p3 = 1e3*(hp3-p3)
  let step_n3 = 1e3*(hn3-n3)
  let step_diff = 1e3*((hp2-p2)-(hn2-n2))
  let power = -1e6*current*supply
  echo "settle_error_mv = $&settle"
  echo "inject_p_high_mv = $&step_p2"
  echo "inject_n_low_mv = $&step_n2"
  echo "inject_p_low_mv = $&step_p3"
  echo "inject_n_high_mv = $&step_n3"
  echo "inject_diff_mv = $&step_diff"
  echo "power_uw = $&power"
else
  echo "a measure failed"
end
.endc

.end
