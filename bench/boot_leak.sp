boot_leak -- off leakage and capacitance of the bootstrap switch at its top plate

* ============================================================================
* boot_leak.sp -- hold leakage and off capacitance at the top plate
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

* ---------------------------------------------------------------- sample phase
* After 300 ns of idle hold, as under reset, one sampling window sets every
* switch into hold, which then lasts for the run. Each switch has a driver of
* its own, as in the core.
vclock clock 0 pulse(0 {vdd} 300n 200p 200p 99.8n 10u)

* ---------------------------------------------------------------- held top plates
* Each top plate is held by a source at 0.05 V, 0.5 V or 0.95 V, against an
* input at each of the same levels.
vin05_05 in05_05_source 0 0.05
rin05_05 in05_05_source in05_05 1k
xdriver05_05 sample05_05 clock vdig 0 sg13g2_buf_2
xswitch05_05 in05_05 out05_05 sample05_05 vcm vdda 0 bootstrap_switch
vout05_05 out05_05 0 0.05

vin05_50 in05_50_source 0 0.05
rin05_50 in05_50_source in05_50 1k
xdriver05_50 sample05_50 clock vdig 0 sg13g2_buf_2
xswitch05_50 in05_50 out05_50 sample05_50 vcm vdda 0 bootstrap_switch
vout05_50 out05_50 0 0.5

vin05_95 in05_95_source 0 0.05
rin05_95 in05_95_source in05_95 1k
xdriver05_95 sample05_95 clock vdig 0 sg13g2_buf_2
xswitch05_95 in05_95 out05_95 sample05_95 vcm vdda 0 bootstrap_switch
vout05_95 out05_95 0 0.95

vin50_05 in50_05_source 0 0.5
rin50_05 in50_05_source in50_05 1k
xdriver50_05 sample50_05 clock vdig 0 sg13g2_buf_2
xswitch50_05 in50_05 out50_05 sample50_05 vcm vdda 0 bootstrap_switch
vout50_05 out50_05 0 0.05

vin50_50 in50_50_source 0 0.5
rin50_50 in50_50_source in50_50 1k
xdriver50_50 sample50_50 clock vdig 0 sg13g2_buf_2
xswitch50_50 in50_50 out50_50 sample50_50 vcm vdda 0 bootstrap_switch
vout50_50 out50_50 0 0.5

vin50_95 in50_95_source 0 0.5
rin50_95 in50_95_source in50_95 1k
xdriver50_95 sample50_95 clock vdig 0 sg13g2_buf_2
xswitch50_95 in50_95 out50_95 sample50_95 vcm vdda 0 bootstrap_switch
vout50_95 out50_95 0 0.95

vin95_05 in95_05_source 0 0.95
rin95_05 in95_05_source in95_05 1k
xdriver95_05 sample95_05 clock vdig 0 sg13g2_buf_2
xswitch95_05 in95_05 out95_05 sample95_05 vcm vdda 0 bootstrap_switch
vout95_05 out95_05 0 0.05

vin95_50 in95_50_source 0 0.95
rin95_50 in95_50_source in95_50 1k
xdriver95_50 sample95_50 clock vdig 0 sg13g2_buf_2
xswitch95_50 in95_50 out95_50 sample95_50 vcm vdda 0 bootstrap_switch
vout95_50 out95_50 0 0.5

vin95_95 in95_95_source 0 0.95
rin95_95 in95_95_source in95_95 1k
xdriver95_95 sample95_95 clock vdig 0 sg13g2_buf_2
xswitch95_95 in95_95 out95_95 sample95_95 vcm vdda 0 bootstrap_switch
vout95_95 out95_95 0 0.95

* ---------------------------------------------------------------- off capacitance
* The held top plate ramps by 20 mV in 10 ns, and the extra current it draws
* gives the capacitance.
vin_cap in_cap_source 0 0.5
rin_cap in_cap_source in_cap 1k
xdriver_cap sample_cap clock vdig 0 sg13g2_buf_2
xswitch_cap in_cap out_cap sample_cap vcm vdda 0 bootstrap_switch
vout_cap out_cap 0 pwl(0 0.5 900n 0.5 910n 0.52)

* The held currents are flat, so steps of 1 ns are fine enough.
.tran 100p 1000n 0 1n uic
.save i(vout05_05) i(vout05_50) i(vout05_95) i(vout50_05) i(vout50_50) i(vout50_95) i(vout95_05) i(vout95_50) i(vout95_95) i(vout_cap)

.control
set num_threads=1
run

* ---- leakage into each top plate
let bad = 1e30
let leak = vector(9)
let signed = vector(9)
let current = bad
meas tran current avg i(vout05_05) from=700n to=890n
let leak[0] = abs(current)
let signed[0] = current
let current = bad
meas tran current avg i(vout05_50) from=700n to=890n
let leak[1] = abs(current)
let signed[1] = current
let current = bad
meas tran current avg i(vout05_95) from=700n to=890n
let leak[2] = abs(current)
let signed[2] = current
let current = bad
meas tran current avg i(vout50_05) from=700n to=890n
let leak[3] = abs(current)
let signed[3] = current
let current = bad
meas tran current avg i(vout50_50) from=700n to=890n
let leak[4] = abs(current)
let signed[4] = current
let current = bad
meas tran current avg i(vout50_95) from=700n to=890n
let leak[5] = abs(current)
let signed[5] = current
let current = bad
meas tran current avg i(vout95_05) from=700n to=890n
let leak[6] = abs(current)
let signed[6] = current
let current = bad
meas tran current avg i(vout95_50) from=700n to=890n
let leak[7] = abs(current)
let signed[7] = current
let current = bad
meas tran current avg i(vout95_95) from=700n to=890n
let leak[8] = abs(current)
let signed[8] = current

* ---- current during the 20 mV ramp
let ramp = bad
meas tran ramp avg i(vout_cap) from=902n to=908n
let base = bad
meas tran base avg i(vout_cap) from=800n to=890n

let worst = vecmax(leak)
if worst < 1e29 & abs(ramp) < 1e29 & abs(base) < 1e29
  let leak_na = 1e9*worst
  let droop_mv = 1e3*worst*2.5u/1.2p
  let capacitance = -1e15*(ramp - base)/2e6
  echo "leak_na = $&leak_na"
  echo "droop_mv = $&droop_mv"
  echo "c_off_ff = $&capacitance"
  * signed, into the top plate, for the real-number model
  let k = 0
  foreach case in05_out05 in05_out50 in05_out95 in50_out05 in50_out50 in50_out95 in95_out05 in95_out50 in95_out95
    let current_na = 1e9*signed[k]
    echo "leak_$case = $&current_na"
    let k = k + 1
  end
  let k = 0
  foreach case in05_out05 in05_out50 in05_out95 in50_out05 in50_out50 in50_out95 in95_out05 in95_out50 in95_out95
    if leak[k] = worst
      echo "worst case: $case"
    end
    let k = k + 1
  end
else
  echo "a measure failed"
end
.endc

.end
