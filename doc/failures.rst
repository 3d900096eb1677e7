.. ---------------------------------------------------------------------------
.. failures.rst  --  design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each note gives what was seen, its cause and the fix. Figures come from
schematic simulation at the corner named. Figures called a probe run come
from a development deck of the whole converter, kept outside the project, that
converts one +0.8 V DC input and saves the top plates and the bottom plates
and reservoirs of bits 8 and 7; the other figures come from the benches
named.

1. Converter and logic
----------------------

1.1 Doubled clock in the co-simulated logic
   The sequencer advanced two phases on some clock edges. Cause: the analog
   to digital bridges had a band between their low and high thresholds, so an
   edge passed through an unknown value, and Icarus takes both 0 to x and x to
   1 as rising edges. Fix: every adc_bridge switches at half supply with no
   unknown band.

1.2 Comparisons read as redirections in adc_sine
   A whole adc_sine run finished its transient and then wrote no record.
   Cause: in an ngspice control block a '>' is taken as an output
   redirection, so every 'if rdy > half' failed. Fix: the comparisons use
   'gt'.

1.3 Comparator kick-back on floating top plates (tt, whole converter)
   The converter missed the closed-form code by up to 15 LSB (adc_dc), and
   in probe runs late decisions were wrong with 5 to 20 mV of input. Cause: once a bit is
   connected, its bottom plates float on their reservoir, so little of the
   top-plate capacitance is held to a fixed node. When the comparator tail
   turned on, the input pair's channel charge pulled the top-plate common
   mode down by 0.2 to 0.3 V, and unequal crossbar resistance on the two
   sides turned 10% of that into a differential transient of up to 18 mV
   just as the latch started to integrate. Fix: the comparator's reset
   devices now let go about 1 ns after the tail turns on, so the kick
   settles while the latch is still held (the end residue of the +0.8 V
   probe conversion fell from 14.7 mV to 0.08 mV), and the NMOS crossbar pairs
   were widened from 0.6 to 1.8 um (for the MSB) to match the PMOS pairs'
   resistance. A PMOS input pair, tried for its smaller gate area, cut the
   kick by about four times but its latch mismatch gave 4.7 mV offset sigma
   over 40 samples.

1.4 Top-plate common-mode drift
   Through a conversion the top-plate common mode moves by up to 0.27 V,
   because the charge that the comparator takes and returns lands on a
   network whose floating part grows with each connected bit. It is not
   fixed yet. The comparator and the off bootstrap switches work over the
   range seen (0.37 to 0.78 V).

2. Comparator
-------------

2.1 Mismatch switched off
   A first cut set mm_ok=0 on its devices, which removes the kit's mismatch
   model, so its offset run measured nothing. Fix: no device sets mm_ok, and
   the pair was sized for the 40-sample offset run.

2.2 Hysteresis from the SR latch load
   With the NAND SR latch wired straight to the latch nodes, each node's gate
   load depended on the stored decision, which gave 1.8 mV of offset with no
   mismatch. Fix: an inverter on each latch node feeds a NOR SR latch, and the
   nominal offset fell to 0.2 mV.

2.3 Reset and tail on one edge
   With the reset devices and the tail switched together, the reset devices'
   mismatched currents flowed into the discharging drains. Fix: the tail is
   delayed by two inverters. Note that 1.3 later moved the reset release
   after the tail, with 3 um reset devices on the drains so that the overlap
   current drops little across them.

2.4 Input device type at slow_cold
   At 1.08 V and -40 C with 0.5 V common mode, the NMOS pair has 117 mV of
   overdrive against 94 mV for the PMOS pair, and a PMOS first cut of equal
   matching took 6.1 ns to decide 0.25 LSB against 1.4 ns. The NMOS pair was
   chosen.

3. Bootstrap switch
-------------------

3.1 Gate over-stress at the start of tracking
   The boosted gate stood more than 1.32 V above the still unsettled top
   plate. Cause: the boost capacitor's bottom plate rose faster than the top
   plate could follow. Fix: a 150 fF anchor capacitor on the bottom plate and
   a weak follower (L = 1.5 um), so the output leads the gate ramp.

3.2 Latch node over-stress at the start of hold
   A latch node stood 1.86 V from sample while the domain was still boosted.
   Cause: a start device gated from ground touched the floating latch. Fix:
   a cascode gated from vdda in an isolated p-well.

3.3 Switch conducting in hold
   The floating latch flipped back to track. Cause: the up-kick lost its
   charge to the start chain and was too weak with slow edges. Fix: a
   separate kick pulse (NOR of sample and a delayed hold) and a cascoded
   start device.

3.4 Hold leakage
   Leakage in hold was 1.26 nA at fast_hot with a 0.3 um long output switch,
   because longer devices leak more in this kit. Fix: the output series
   switch is 0.3 um wide and 0.13 um long, which gives 0.076 nA.

3.5 Remaining over-stress (open)
   At fast_hot the worst terminal pair still reaches 1.362 V, on the latch
   devices at the edge that starts tracking. The switch devices stay below
   1.18 V. This stands open in signoff/pending.

4. Bit slice and array
----------------------

4.1 Perimeter capacitance of the larger capacitors
   A DAC capacitor drawn as one square with the area of its units has less
   edge than the units, so it is up to 9% short. Fix: each capacitor is a
   near-square whose capacitance, area and perimeter terms together, equals
   its units' capacitance.

4.2 Code error at slow_cold (open)
   adc_dc at slow_cold gives codes up to 8 LSB outside the closed form at
   +/-0.85 of full scale, against 2 LSB at tt and fast_hot. A probe run of a
   +0.8 V conversion at slow_cold showed the cause: the bottom plates of the
   bits not yet connected were still up to 60 mV from VCM at the next
   decision. The comparator's reset devices, delayed by a 4 um long inverter,
   engage about 4 ns after its clock falls at slow_cold and lift the top
   plates by 0.18 V, and the VCM switches (1 um for the 128-unit bit) have
   only 80 mV of overdrive at 1.08 V and -40 C, so the unconnected bottom
   plates recover too slowly. Not fixed yet.

   A second probe run at slow_cold with the VCM switches widened from
   1.4 um to 3 um (scaled by the square root of the units, as before) cut the
   bit-7 bottom plate's error at the next decision from 60 mV to 11 mV, but
   it still recovered with a time constant of about 5.5 ns, because both
   devices of the switch are near threshold at 1.08 V and -40 C with 0.5 V
   on them. That width was not adopted: its leakage into the connected
   reservoirs at fast_hot and its adc_dc figure were not run. A switch whose
   gate is driven beyond the supply, like the sampling switch, is the next
   candidate.
