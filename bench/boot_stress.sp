boot_stress -- terminal voltages of every bootstrap switch device at full-scale input

* ============================================================================
* boot_stress.sp -- worst terminal-pair voltage over all switch devices
* ============================================================================

* ---------------------------------------------------------------- supplies
* The supplies ramp up with sample low, so the run covers power-up, idle and
* the first sample after idle. uic starts every node at zero, the power-up
* state, so ngspice never falls back to a transient operating point.
vdda     vdda        0  pwl(0 0 10n 0 30n {vdd})
vdig     vdig        0  pwl(0 0 10n 0 30n {vdd})
vground  vssa        0  0
vcm_pin  vcm_source  0  {vcm}
rcm      vcm_source  vcm  1k
cwire_vcm vcm        0  50f                     $ estimated wiring of the VCM net

* ---------------------------------------------------------------- input
* The input swaps ends in each hold, so every sample starts a full scale away,
* in both directions.
vin      in_source   0  pwl(0 0.95 600n 0.95 600.2n 0.05 1100n 0.05 1100.2n 0.95)
rin      in_source   in 1k
cwire_in in          0  20f                     $ estimated wiring from the pin

* ---------------------------------------------------------------- sample phase
vclock   clock       0  pulse(0 {vdd} 300n 200p 200p 187.3n 500n)
xdriver  sample clock vdig 0 sg13g2_buf_2
cwire_sample sample  0  20f                     $ estimated wiring from the logic

* ---------------------------------------------------------------- switch and top plate
xdut     in out sample vcm vdda vssa bootstrap_switch
xplate   out 0 cap_cmim w=28.7u l=28.7u
ccomp    out 0 50f                              $ comparator input
cwire    out 0 15f                              $ estimated wiring of the top plate

.option method=gear reltol=1e-4
.tran 20p 1600n uic
.save v(in) v(out) v(sample) v(vcm) v(vdda) v(vssa)
.save v(xdut.hold) v(xdut.hold_late) v(xdut.kick) v(xdut.kick_mid) v(xdut.start_mid)
.save v(xdut.boost_top) v(xdut.boost_bottom) v(xdut.gate) v(xdut.latch) v(xdut.middle)

.control
set num_threads=1
run

* ---------------------------------------------------------------- device table
* One row of four terminals for every device in bootstrap_switch.spice, in its
* order: drain gate source bulk, both plates repeated for a capacitor, and
* both ends and the body (twice) for a resistor. A device added there must be
* added here, and the count printed below must match it.
set devices = ( xload xhold_c xhold_p xhold_n xdelay xdelay_c )
set devices = ( $devices xkick_p1 xkick_p2 xkick_n1 xkick_n2 xboost xanchor )
set devices = ( $devices xcharge xground xfollow xkick xpass_p xdrive_n )
set devices = ( $devices xkeep_p xkeep_n xstart_top xstart xsteady xseries_in )
set devices = ( $devices xseries_out xshunt )
set terminals = ( sample             vssa               sample             vssa )
set terminals = ( $terminals xdut.hold          vssa               xdut.hold          vssa )
set terminals = ( $terminals xdut.hold          sample             vdda               vdda )
set terminals = ( $terminals xdut.hold          sample             vssa               vssa )
set terminals = ( $terminals xdut.hold          xdut.hold_late     vssa               vssa )
set terminals = ( $terminals xdut.hold_late     vssa               xdut.hold_late     vssa )
set terminals = ( $terminals xdut.kick_mid      xdut.hold_late     vdda               vdda )
set terminals = ( $terminals xdut.kick          sample             xdut.kick_mid      vdda )
set terminals = ( $terminals xdut.kick          sample             vssa               vssa )
set terminals = ( $terminals xdut.kick          xdut.hold_late     vssa               vssa )
set terminals = ( $terminals xdut.boost_top     xdut.boost_bottom  xdut.boost_top     xdut.boost_bottom )
set terminals = ( $terminals xdut.boost_bottom  vssa               xdut.boost_bottom  vssa )
set terminals = ( $terminals xdut.boost_top     xdut.gate          vdda               xdut.boost_top )
set terminals = ( $terminals xdut.boost_bottom  xdut.hold_late     vssa               vssa )
set terminals = ( $terminals in                 xdut.gate          xdut.boost_bottom  xdut.boost_bottom )
set terminals = ( $terminals xdut.latch         xdut.kick          xdut.latch         xdut.kick )
set terminals = ( $terminals xdut.gate          xdut.latch         xdut.boost_top     xdut.boost_top )
set terminals = ( $terminals xdut.gate          xdut.latch         xdut.boost_bottom  xdut.boost_bottom )
set terminals = ( $terminals xdut.latch         xdut.gate          xdut.boost_top     xdut.boost_top )
set terminals = ( $terminals xdut.latch         xdut.gate          xdut.boost_bottom  xdut.boost_bottom )
set terminals = ( $terminals xdut.latch         vdda               xdut.start_mid     xdut.boost_bottom )
set terminals = ( $terminals xdut.start_mid     sample             xdut.boost_bottom  xdut.boost_bottom )
set terminals = ( $terminals xdut.gate          xdut.boost_bottom  xdut.gate          xdut.boost_bottom )
set terminals = ( $terminals in                 xdut.gate          xdut.middle        xdut.boost_bottom )
set terminals = ( $terminals xdut.middle        xdut.gate          out                xdut.boost_bottom )
set terminals = ( $terminals xdut.middle        xdut.hold_late     vcm                vssa )

* ---------------------------------------------------------------- scan every pair
let count = 0
foreach device $devices
  let count = count + 1
end
let listed = 0
foreach node $terminals
  let listed = listed + 1
end

let stress = vector(count)
let worst = 0
set culprit = none
set across = none
let k = 0
foreach device $devices
  let stress[k] = 0
  foreach first 1 2 3 4
    foreach second 1 2 3 4
      if $first < $second
        let left = 4*k + $first
        let right = 4*k + $second
        set plus = $terminals[$&left]
        set minus = $terminals[$&right]
        let peak = vecmax(abs(v($plus) - v($minus)))
        if peak > stress[k]
          let stress[k] = peak
        end
        if peak > worst
          let worst = peak
          set culprit = $device
          set across = "$plus $minus"
        end
      end
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- report
if listed = 4*count
  echo "max_terminal_v = $&worst"
  echo "devices_scanned = $&count"
  echo "worst device: $culprit across $across"
  let k = 0
  foreach device $devices
    let value = stress[k]
    echo "  $device $&value"
    let k = k + 1
  end
else
  echo "device table is not four terminals a device"
end
.endc

.end
