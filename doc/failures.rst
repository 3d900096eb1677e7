.. ---------------------------------------------------------------------------
.. failures.rst  --  design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each note gives what was seen, its cause and the fix. Figures come from
schematic simulation at the corner named, with the drawn array extracted
where a note says so. Figures called a probe run come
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
   Through a conversion the top-plate common mode moved by up to 0.27 V,
   because the charge that the comparator takes and returns lands on a
   network whose floating part grows with each connected bit. Fix: the
   comparator resets itself through its done latch a few nanoseconds after
   it fires (2.5), so the charge returns at once. adc_dc now prints the
   common mode at the firing instants, 0.478 to 0.502 V over the three
   corners (schematic blocks, extracted array).

1.5 Transient fallback of the operating point in the converter benches
   At slow_cold the converter transient found no operating point (gmin and
   source stepping both failed) and ngspice fell back to a transient one,
   which can leave a latch undecided. Fix: every converter transient starts
   with uic from all nodes at zero, which is the power-up state because the
   supplies rise from zero, and dalreso/ngspice.py fails a run whose log
   shows a transient operating point.

1.6 No operating point for the capacitance block runs
   At slow_cold the C_T run hung in a transient operating point, and later,
   with the boosted VCM gates, failed with a time step too small. Cause: the
   held reservoirs, the boost and latch nodes and the floating tail node have
   no DC path. Fix: precharge stays on in the C_T run, the bottom plates are
   held at VCM by sources, and the three AC runs put 1 Tohm from every node
   to ground, four decades above the impedance of a femtofarad at 1 MHz.

1.7 Bottom-plate load counted on the wrong side of the crossbar
   The first C_B run drove the connected plates alone, so the reservoir
   terminals' own plate parasitics (64 fF from resb8 to vssa in the
   extracted array) counted as load, and C_B,8 read 96 fF. Those terminals
   are precharged with the reservoir; a nodal solution with 0.1% and 0.6% of
   C_R on them moves the steps by 1e-5. Fix: the run moves the reservoir
   terminals with the plates, and C_B,k is what sits on the plate side.
   Also, the array run drove both top plates in phase, which added a plate's
   coupling to the other side's top plate to its weight instead of taking it
   off. Fix: the top plates are driven differentially.

1.8 CPU time of the whole-converter transients
   With the self-resetting comparator, the boosted VCM switches and the
   extracted array, one segment of adc_dc (2.9 us) took about 15 minutes of
   CPU at reltol 1e-4, over the 12-minute wall budget. A reltol of 1e-3 ran
   1.7 times faster and gave the same eight adc_dc codes at tt, but stopped
   two of 13 transients in a whole run with "tran simulation(s) aborted" and
   no reason given; 5e-4 stopped five of 13. Cause of the cost: ngspice cuts
   trtol from 7 to 1 wherever XSPICE devices are present, which the
   co-simulated logic brings. First fix: reltol stays 1e-4 and xtrtol=7
   restores the usual trtol, 1.5 times faster, and adc_sine runs in eight
   segments of four counted conversions.

1.9 Timestep too small with trtol 7
   With xtrtol=7, two adc_dc segments (segment 1 at slow_cold, segment 2 at
   fast_hot) stopped at 1.83 us and 2.14 us with "Timestep too small ...
   trouble with node vrp", and wrote no codes. Probable cause, not shown:
   the looser truncation error estimate lets the step grow across a
   switching edge, and Newton then fails at the reference node. More
   iterations a step (itl4=40) stopped at the same instants. Fix: xtrtol=4; both segments then ran past
   the failing instants, but a later segment at fast_hot stopped at 4 as
   well (2.80 us). Fix: xtrtol=3, which ran that segment through at 535 s
   of CPU (a tt segment takes about 800 s at trtol 1) and gave the same eight adc_dc
   codes at tt as trtol 1 (192 316 446 568 697 826 73 950, both segments
   run by hand from the bench's own decks). In the CI run of 2026-12-23 one
   slow segment of adc_speed still stopped at xtrtol 3 (4.15 us, node vrp).
   The rerun at trtol 1 that dalreso/converter.py makes of a segment
   stopped with too small a timestep (tests/test_rerun.py) completed it,
   and took adc_speed to 19.2 minutes of wall time, listed in
   signoff/pending. Fix: adc_speed runs its four slow segments at trtol 1
   from the start, and its fast segment at xtrtol 3 with the rerun kept.

1.10 Cause of the stops at vrp and vrn
   With chgtol=1e-13, adc_dc's second segment at tt stopped at 0.862 us
   with a timestep too small at node vrn. Every such stop fell 2.4 to 3 ns
   after a falling clock edge on which the comparator fires. A probe that
   printed node voltages at each Newton iteration showed the cause: a step
   of about 0.35 ns landed on the flip of the comparator's latch, the latch
   and pair nodes went to -84 and -215 V and then every node to NaN. The
   kit's PSP has no voltage limiting, and each shorter retry starts from the
   NaN, so the step shrinks to its minimum. vrp and vrn are only the first
   nodes of the list that hold NaN (ngdebug). More iterations a step
   (itl4 5, 6 and 10) stopped at the same instant. Fix: every converter
   deck and the steps deck place a breakpoint every 0.2 ns from 1 to 5 ns
   after each firing edge, on a source of their own (about 6 % more
   iterations). The deck that stopped then ran through, and so did every
   segment at the three corners at the settings of 1.11. A converter deck
   that stops is no longer run again at trtol 1, and adc_speed's slow
   segments run at the settings of the fast one. The slow segment that
   stopped at 4.15 us in the CI run of 2026-12-23 did not stop when its
   deck was run by hand at xtrtol 3 (four slow decks, 820 to 879 s each).

1.11 Transient settings of the converter decks
   One segment of four conversions from the idle state at tt took 86,200
   Newton iterations at reltol 1e-4 and xtrtol 3. With the breakpoints of
   1.10, chgtol=1e-13 took 52,800, and xtrtol 7 with a 2 ns maximum step
   37,400, with the same codes. reltol 3e-4 (36,800) and 1e-3 (33,500)
   both read 567 for the tt code 568, so reltol stays 1e-4. Fix: the
   readout decks run at reltol 1e-4, xtrtol 7, chgtol 1e-13 and a 2 ns
   maximum step, 0.43 of the former iterations. The steps deck runs at
   reltol 3e-4, trtol 7 and chgtol 3e-14 with a 0.5 ns maximum step: 30,200
   iterations against 57,000 from the same start, levels within 5.9 uV and
   bit steps within 3.8 uV. chgtol 1e-13 there moved the steps by up to
   5.2 uV and a 2 ns maximum step the levels by up to 15.8 uV. Probe runs
   on the former steps deck gave the same picture: chgtol 1e-13 with
   reltol 3e-4 and trtol 7 cut the iterations from 44,500 to 17,400 and
   moved a level by 9 uV, while xtrtol 7 with reltol 3e-4 and chgtol 1e-13
   on the former readout decks, without the breakpoints, read wrong codes
   (127 for 193) and stopped segment 2.

1.12 Power-up in every segment
   Every segment and the steps runs started from empty capacitors with
   400 ns of supply ramp and a discarded conversion, and adc_sine ran eight
   segments of four codes. Fix: the converter decks start from the idle
   state of their corner (bench/idle, written by make idle from a run of
   two conversions of a zero input after power-up, RST_N then low for
   100 ns), with the supplies at their levels and RST_N released at 25 ns,
   so the discarded conversion starts at 31.25 ns. A deck refuses an idle
   state that names a node the netlist lacks or that was written for other
   subcircuits than spice/ holds. adc_dc keeps one segment a corner from
   power-up. From the idle state, adc_dc's second segment gave the codes of
   the start from power-up (568 697 825 at tt) at every corner. adc_dc now
   runs two segments of four codes, adc_sine seven of five or four,
   adc_speed a fast segment and two slow ones of two. At slow_cold the
   fourth adc_dc code moved from 568 to 567: the new segment-1 deck gives
   567 at the former settings too and the former segment-2 deck 568 at the
   new settings, so the code follows the conversion before it (now the
   446 code, before a discarded zero input), not the settings. adc_sine's
   SNDR moved from 60.54 to 61.46 dB at tt with the same input samples (the
   tone is advanced by the time that the idle start saves); the conversions
   before each code differ, and which codes moved was not isolated.

1.13 Job counts on a small machine
   The Makefile ran the configurations with fixed job counts (3, 2 and 1)
   and each converter bench started all its ngspice at once, up to seven,
   about 24 processes on any machine, twelve times the cores of a 2-core
   one. Fix: every count follows nproc, and the converter and model benches
   take their runs from one slot a core shared by every bench of the
   checkout (dalreso/ngspice.py). A run is stopped by its own CPU time
   rather than a wall-clock limit. signoff sets OMP_NUM_THREADS=1 for the
   tools that it starts, so nproc reads 1 inside a command bench, which
   therefore counts the cores of its affinity mask. Under taskset -c 0,1
   five comparator decks ran at most two at a time.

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

2.5 Self reset and offset shift over common mode
   The first cut moved its threshold by 0.73 to at least 3.98 mV between
   0.35 and 0.8 V of common mode (8 samples, tt), and its reset kick lifted
   the top plates at the DAC edge. Cause: with a switch tail the pair went
   deeper into strong inversion as the common mode rose, so the gain that
   divides the latch mismatch fell about fourfold, and the slow release let
   the mismatched 3 um reset devices carry the pair current as integration
   began. Fix: a done latch, set by the decision and cleared while the clock
   is low, turns the tail off and the reset on in one gate delay; a sharp
   release from a NOR gate; smaller reset devices; a current-source tail; and
   a wide pair (80 um by 0.5 um) in weak inversion.

2.6 Latch mismatch at high common mode
   A 5 mV offset on one latch NMOS gate moved the threshold by 0.40 mV at
   0.35 V but 0.68 mV at 0.8 V. Cause: the tail node follows the common mode,
   so the pair leaves saturation soon after the latch starts. Attempts: a
   40 um pair with a switch tail (0.44 mV worst in 8 samples, 2.2 mV offset
   sigma), a 25 uA current-source tail (0.64 mV worst in 6 samples), and the
   final wide pair with weak latch PMOS (0.652 mV at slow_cold over
   0.35 to 0.8 V, 0.078 mV over 0.45 to 0.55 V, 40 samples).

2.7 Floating tail node in the comparator benches
   Gmin stepping failed at 0.35 V of common mode and for some mismatch
   draws, because in reset the tail node is held only by leakage. Fix: a
   .nodeset of the tail at 0.6 V and of the drain and latch nodes at vdd.

2.8 Done latch in comp_noise
   The noise estimate read 5.97e7 uV, because with the clock held high the
   operating point found the done latch set and the tail off. Fix: a DC-only
   hold of done at 0 V in the bench.

2.9 Kick of the firing on the floating plates (open)
   Each firing draws about 40 fC from the top plates (a 35 mV dip on 1.2 pF
   in comp_speed). Late in a conversion the top plates have little
   capacitance to ground, so connected plates dip to -0.1495 V at tt and
   -0.1477 V at slow_cold (adc_dc, CI run of 2026-12-23), against the 0.1 V
   rail margin (row plate_rails). Three attempts:

   1. A 35 fF MIM from each input to the tail-enable node cut the dip in
      comp_speed from 35 to 16 mV at tt, but raised the energy to 0.49 pJ,
      widened the slow_cold offset shift over 0.35 to 0.8 V to 0.82 mV, and
      made comp_speed stop at fast_hot with a time step too small. It was
      not taken.
   2. A narrower input pair, since most of the kick is the pair's
      gate-drain overlap as its drains fall: 30 um a side in place of 80 um
      halves the kick (19.0 mV at tt, 19.8 mV at slow_cold, 17.8 mV at
      fast_hot in comp_speed; 26.5 mV at 50 um), decides faster (3.24 ns at
      tt, 3.83 ns at slow_cold) and takes 0.312 pJ at tt. The offset sigma
      rises to 1.38 mV at tt and 1.39 mV at fast_hot, the shift over 0.45 to
      0.55 V to 0.156 mV, the noise estimate to 187 uV at fast_hot, and C_T
      falls from 1396.5 to 1327.2 fF at tt (signoff sim of comp_speed,
      comp_offset, comp_noise and adc_dc). plate_rails then read 0.0999 V at
      tt, 0.0889 V at fast_hot and 0.1397 V at slow_cold (adc_dc, signoff
      sim). Taken. Pairs of 32 and 40 um stopped comp_speed with too small a
      timestep at the clock buffer at one corner each, and 30 um stopped 3 of
      80 comp_offset samples the same way at slow_cold and fast_hot until
      that deck took trtol 3, as the converter decks do (2.10). The top-plate
      parasitic fell from 89 to 59 C_u; in the per-bit form with the C_k,
      C_R,k and C_B,k of tt (tests/cases/capacitances_tt.txt) at C_T of
      1396.5 and 1327.2 fF that moves no bit's gain against bit 8 by more
      than 0.0006, so the array was not resized.
   3. A 20 um pair (16.0 mV of kick at tt, 14.2 mV at slow_cold): the lowest
      connected plate in the counted conversions at slow_cold rose from
      -0.080 to -0.062 V, but plate_rails stayed at 0.139 V (adc_dc, signoff
      sim), and 2 of 40 comp_offset samples at tt stopped with too small a
      timestep at trtol 7. Not taken.

   What is left at slow_cold is not the kick. The lowest point, at every
   input, is 1.1 ns into the first counted conversion, where its sampling
   starts from plates that the conversion after power-up left low: in that
   conversion the top-plate common mode falls from 0.50 to about 0.40 V when
   bit 8 switches (0.497 V in the counted conversions), and the connected
   plates sit 0.09 to 0.12 V below ground until sampling. That conversion
   runs its VCM switches without the boost (the boost needs a release to
   start, spice/bit_slice.spice); that this is the cause is not shown. Its
   code is never given (DRDY stays low), but its plates are on the chip.
   Best figure: 0.1397 V at slow_cold.

2.10 Comparator offset samples stopped by too small a timestep
   With the 30 um pair, 3 of 80 comp_offset samples at slow_cold and
   fast_hot stopped at the first clock edge with a timestep too small at
   the clock buffer's inner node. Cause: not found; the same samples ran
   with the 80 um pair. Fix: comp_offset runs at trtol 3, as the converter
   decks do (1.9); all 120 samples then ran, offset sigma 1.383 mV at tt,
   1.379 mV at slow_cold and 1.392 mV at fast_hot (signoff sim).

2.11 CPU time of the offset samples
   The 120 comparator samples took 11 to 28 s each in the CI run of
   2026-12-23. Each ran 31 trials of a binary search, every one an
   operating point found by gmin stepping and a transient stopped at the
   decision. A search inside one transient was tried first: a SystemVerilog
   search module in d_cosim set each trial through XSPICE bridges, one
   comparator clock a trial. It found the same thresholds within one
   15.6 uV step but cost 1,450 to 1,500 Newton iterations a decision
   against about 1,030 for a separate trial (46,500 against 31,900 for 31
   decisions at tt, seed 1), because each clock also simulates the reset,
   the falling edge and the settling of the 12 ns input network (10 kohm
   and 28.2 um of MIM), which needs a clock of about 166 ns. At reltol 3e-4
   one of 14 samples stopped with too small a timestep, and at trtol 7 or
   a 50 ns maximum step seed 1 did. Fix: the trials stay separate and fewer
   run. Each search tries a narrow span first (4 mV, then 62.5 uV about
   each neighbour) and falls back to the former spans when its threshold
   lands near an edge; every span ends on the same 15.625 uV step. Nodesets
   of the reset state remove the gmin stepping, and a trial with no
   decision fails the run. Trials fell from 31 to 21.7 on average and the
   iterations by 45 %, with the offsets and shifts of 14 samples at the
   three corners unchanged (1,752 s of CPU for the 120 samples, signoff
   sim). chgtol=1e-13 then halved the CPU of a sample again, but in the
   fresh-clone CI run of 7fa6daa fast_hot sample 6 stopped with too small a
   timestep at the clock buffer 5.1 ns into a trial, the NaN of 1.10. Fix:
   chgtol=1e-13 with a breakpoint every 0.2 ns from 1 to 9 ns, over the
   flip. That sample then ran through, and the 120 samples gave sigma
   1.382, 1.379 and 1.394 mV and a worst shift of 0.141 mV in 1,118 s of
   CPU (signoff sim of comp_offset at the three corners); of four tt
   samples compared by hand, two shifts moved by one search step.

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
   At fast_hot the worst terminal pair reaches 1.362 V (boot_stress), from
   the latch to boost_bottom as tracking starts: the rising sample edge
   couples a 53 mV bump into the kick node through the Miller capacitance of
   its drivers, and the 20 fF kick capacitor carries it onto the latch. The
   limit equals the fast_hot supply, and the sample input from the kit's
   sg13g2_buf_2 (1.3276 V) and the hold inverter's output (1.331 V) already
   pass it by their own overshoot, so no sizing of the switch can bring every
   pair within 1.32 V. Three attempts: 50 fF from the kick node to vssa
   brought the latch to 1.327 V, but at fast_hot the kick then reached only
   14 mV and the switch stayed on in hold; swapping the order of the kick
   pull-up stack gave 1.455 V (kick to kick_mid); a 0.3 um kick pull-down
   gave 1.427 V (the kick node 0.1 V below ground as tracking starts). The
   first cut stands, 1.362 V, and the row stays open in signoff/pending.

3.6 First sample after power-up (bench)
   With power-up added to boot_leak, its switches leaked 6 uA at slow_cold.
   Cause: the bench sampled 10 ns after the supply ramp, with the boost
   capacitor empty, so the kick could not set the latch for hold. In the
   converter the switches idle in hold under reset first. Fix: the bench
   idles 300 ns in hold before its sampling window, as under reset.

3.7 Transient fallback of the operating point (bench)
   boot_settle and boot_leak converged only through ngspice's transient
   fallback at tt and slow_cold. Fix: both ramp their supplies from zero
   and start with uic.

3.8 Step of boot_leak
   boot_leak limited its step to 100 ps, about 44 s of CPU, though its held
   currents are flat. Fix: a 1 ns maximum step. The nine leakage currents
   are unchanged to the printed digit at tt, slow_cold and fast_hot, the
   off capacitance moves by 0.03 %, and a run takes 7 to 11 s (the blocks
   row at fast_hot still reads 0.0758 nA).

4. Bit slice and array
----------------------

4.1 Perimeter capacitance of the larger capacitors
   A DAC capacitor drawn as one square with the area of its units has less
   edge than the units, so it is up to 9% short. Fix: each capacitor is a
   near-square whose capacitance, area and perimeter terms together, equals
   its units' capacitance.

4.2 Code error at slow_cold
   adc_dc at slow_cold gave codes up to 8 LSB outside the closed form at
   +/-0.85 of full scale, against 2 LSB at tt and fast_hot. A probe run of a
   +0.8 V conversion at slow_cold showed the cause: the bottom plates of the
   bits not yet connected were still up to 60 mV from VCM at the next
   decision, because the comparator's reset lifted the top plates by 0.18 V
   at the DAC edge and the VCM switches had only 80 mV of overdrive at
   1.08 V and -40 C. A second probe with the VCM switches widened from 1.4 to
   3 um cut the error to 11 mV, still with a 5.5 ns recovery. Fix: the
   comparator resets itself early (2.5), and the NMOS of each VCM switch
   takes a boosted gate (4.3). adc_dc now gives 2, 2 and 1 LSB at tt,
   slow_cold and fast_hot on the extracted array.

4.3 VCM switch too weak at slow_cold
   With its source at VCM, body effect leaves the unboosted NMOS near
   threshold (14 uS/um). Plates sat 3.5 mV above VCM at the end of sampling
   and up to 9.5 mV at connection in the slice bench. Widening alone would
   need about 19 um on the 256-unit plate, twice the junction budget and
   about 12 nA of hot leakage. Fix: a gate precharged from vrp and kicked by
   a NOR powered from vrp through a MIM divider, which ends sampling at 1.18
   to 1.25 V and never exceeds 1.30 V. The plan's VCM + 0.75 VDDA would put
   1.49 V from gate to bulk at fast_hot. A first boost level ran up to
   1.338 V on switching transients, so the kick fraction was cut to 0.17 of
   the node and the delay lengthened.

4.4 First-cut slice over the bottom-plate budget
   Its own junctions were 38.9 fF on the 256-unit plate. Fix: single PMOS
   crossbar paths (their gates at vdda hold them off), two-finger devices
   with the plate on the shared drain, and a smaller precharge pair (about
   850 ohm at slow_cold). Its share on the plate side is now 4.8 fF
   (slice_load).

4.5 Delay node pulled below ground
   The long device of the boost delay coupled its node 0.21 V below ground
   when its gate fell. Fix: the long device gets a static gate, with a short
   switch in series.

4.6 Boost too short at fast_hot
   The early phase lasted 1 ns, so the boosted gate was only precharged to
   0.66 V before the kick. Fix: a 31 fF delay capacitor and a wider boost
   precharge device.

4.7 Step settling on the extracted array
   With the extracted array the 256-unit step settled to 0.78 LSB at 12 ns
   at slow_cold (slice_slow), against 0.215 LSB on the schematic array: the
   connected plates and their reservoir drift together for about 12 ns while
   the top-plate common mode settles through the VCM switches of the other
   bits. Fix: the boosted VCM NMOS widened from 2 to 2.5 um times units/256,
   which gives 0.056 LSB and raises the droop at fast_hot from 0.023 to
   0.038 LSB.

4.8 Crossbar conduction while the supplies ramp
   slice_switch read -38.8 ns of break-before-make at slow_cold: the crossbar
   PMOS gates lag their rising sources by more than 0.2 V for about 0.5 ns
   during the supply ramp, while precharge is on. It happens before any
   conversion, and the first conversion after power-up is discarded, so it is
   accepted, and the bench judges the edges of the sequence only.

4.9 Slice over-stress (open)
   At fast_hot a slice device sees 1.473 V (slice_fast), across PMOS drain
   to gate or bulk: the connected plates dip about 0.15 V below ground when
   the comparator fires (2.9), and switching edges add 0.02 to 0.16 V on
   logic and stack nodes. Three attempts: 1.534 V with the delay-node dip of
   4.5, 1.481 V after that fix, and 1.601 V with keepers on the floating
   stack nodes, not taken. The row stays open in signoff/pending.

4.10 Reservoir droop at ff, 1.08 V, 85 C (crossing)
   The crossing run of doc/corners.rst gave slice_droop 0.066 LSB at MOS
   ff, 1.08 V and 85 C, over the 0.05 LSB budget, where fast_hot gives
   0.038. Cause: an off crossbar PMOS has its gate at vdda, only 80 mV above
   a reservoir terminal at vrp when the supply is 1.08 V, so its
   subthreshold leakage drains the connected reservoir. A precharge PMOS at
   twice the minimum length moved it to 0.065 LSB only; the crossbar PMOS
   at twice the minimum length gave 0.042. Fix: xup_p and xdn_p are drawn
   at 0.26 um. With them, in the CI run of 2026-12-23, step settling at
   slow_cold is 0.153 LSB of its 0.25 budget, the slice's plate load at
   fast_hot 5.23 fF (about 4.8 fF before), and adc_dc's codes at tt and
   slow_cold lie up to 1 LSB further out at both ends of the scale than
   before, so code_error is 3 LSB there, at the limit (2 LSB before; 2 LSB
   at fast_hot). The cause of that shift was not isolated: the measured
   C_B,k grew by 0.1 to 0.6 fF, which the per-bit form takes and which
   moves no step by more than 0.006 LSB.

5. Drawn array
--------------

5.1 Merged tiles gave a carry error
   Units merged into 2 by 8 tiles gave a major-carry error of -0.42 LSB.
   Cause: TopMetal1 crossing a plate joint couples 50 to 90 aF to the plates
   beside it, and small bits have more joints a unit. Fix: every row of two
   units has its own Metal5 plate, so every unit sees the same crossings
   (152 aF a unit).

5.2 Strip ends
   TopMetal1 running past the end rows added 14 to 34 aF a unit there. Fix:
   it ends 0.24 um past the last row, with the TopVia2 over that row.

5.3 Thin links in every row
   Metal4 links and via pads in every row added about 19 fF to the 256-unit
   plate from their edge capacitance. Fix: Metal5 bridges join the rows.

5.4 Channel wires beside the strips
   Bottom-plate wires running beside a strip added 0.03 to 0.1 fF to their
   bit's weight. Fix: they run in the gaps between a P and an N strip,
   ordered from the P strip, so that the two sides cancel.

5.5 The kit's generator at 1.15 um
   Its default clamps the width to 2 um, and its 0.2 um contact inset leaves
   no room for a Vmim. Fix: wmin and lmin of 1.15, cap_surround 0 and
   top_width 0.

5.6 Magic in batch placed nothing
   After the generator ran, the box stayed in the generator's cell, so the
   first 16 units were silently not placed. Fix: box values 0 0 0 0 after
   loading the top cell.

5.7 Via pads under the minimum Metal4 area
   0.3 um pads broke M4.d. Fix: 0.4 um pads.

5.8 An analog configuration with an area row alone
   signoff refused a configuration of kind analog whose only row was its
   area ("no binding row is measured by a bench"). Fix: array_ac measures
   the major carry of the extracted weights, with its own row.

5.9 Bottom-plate load over budget (open)
   The plan holds the 256-unit and 128-unit plates to 28 and 14 fF. The
   extracted array with the slices gives 30.7 and 18.9 fF at tt on the plate
   side (adc_dc), of which the slices take 4.8 fF on the 256-unit plate. The
   plates and their side coupling give 19.9 fF on the unwired array, and the
   bus that joins the two mirrored halves of a bit most of the rest. Three
   attempts on the array's share (31.6 and 34.6 fF on the two 256-unit
   plates in the final one): merged 2 by 8 tiles (28.8 and 37.5 fF, with the
   carry error of 5.1), one plate a row joined on Metal4 (47 and 51 fF), and
   one plate a row with Metal5 bridges (the final design; 6 um strip gaps
   gave 35 and 39 fF). Lower loads would need merged blocks in two
   dimensions, whose unit coupling then depends on the block's shape. With
   the measured loads the printed form stays within 1 LSB of the per-bit
   form at the adc_dc inputs at every corner (tests/test_forms.py), so G
   stays 0.985, and the rows stay open in signoff/pending.


6. Model and logic
------------------

6.1 Model codes off the transistors (tt)
   The first model, the per-bit form with the measured C_k, C_R,k, C_B,k
   and C_T and no term for the switches, gave codes 194 317 446 567 696 824
   75 948 at the eight adc_dc inputs at tt, where the transistors gave 192
   316 446 568 697 826 73 950: model_diff_lsb 1.375 (signoff sim of adc_dc
   at tt). Cause: in the transistor run each bit's step, read at the
   comparator's firing, fell short of the per-bit form by 0.47 mV for bit 8,
   0.19 to 0.37 mV for bits 7 to 3 and less below, whichever way the bit
   switched, so the codes spread 0.5 % wider. Fix: a block run of the
   assembled converter with its logic replaced by sources (the steps run of
   dalreso/converter.py) switches each bit both ways at every corner and
   seed, and the model takes each bit's shortfall and shift from it. With
   the first version of that run the same inputs gave 193 317 446 567 697
   825 74 949, 0.75 LSB, and adc_dc at fast_hot 0.75 LSB.

6.2 A first conversion too early for the steps run
   Started at 206 ns and measured in its first conversion, the steps run
   gave bit 8 a step of 568 mV against 419 mV. Cause: the boosted gates of
   the VCM switches come up only in the first conversion. Fix: the first
   conversion brings them up and is not measured; the third conversion of
   the same run was within 6 uV of a run started at 406 ns.

6.3 The two simulators disagreed
   Verilator and Icarus first gave 948 of 4096 tone codes 1 LSB apart.
   Cause: Verilator truncated $realtime to whole nanoseconds inside an
   expression, so the tone was evaluated 125 ps early. Fix: $realtime is
   copied to a real first. Then one code in 4096 still differed at fast_hot
   in one seed. Cause: the bench set the input on the falling clock edge,
   where the comparator fires and its leakage term reads the input, so the
   order of the two processes chose the value. Fix: the input moves a
   quarter clock after the rising edge. Icarus also compared string case
   items wrongly inside a function, so the model reads its parameter names
   with if chains.

6.4 Unknown comparator clock under reset
   With RST_N low and CLK stopped low, the reset test found comp_clk
   unknown. Cause: the latch that holds the comparator clock's enable had
   no reset, and comp_clk is the inverted clock gated by it. Fix: RST_N
   clears the latch.

6.5 Steps run stopped by too small a timestep
   At slow_cold and fast_hot the steps run stopped with too small a
   timestep at node vrp in two mismatch samples of three (signoff sim of the
   model bench at each corner). Cause: the steps run was left at ngspice's
   default trtol of 7, where the readout decks run at 3. A shunt of 10 aF
   on every node also got through but moved bit 8's step by 1.6 mV, so it
   was not taken. Fix: the steps run sets trtol=3. At fast_hot seed 1 the
   steps at trtol 3 and trtol 1 agree within 1 uV, and at seed 2 the steps
   at trtol 3 equal those of the default run to the printed digit.

6.6 An idle plate left behind by the MSB step (slow_cold, seed 3)
   The model bench at slow_cold gave DNL 1.657 LSB at code 255 and SNDR
   53.8 dB in mismatch sample 3, against 0.571 and 60.2 dB in sample 1.
   Cause: in that sample's steps run bits 8 and 7 stepped 1.2 mV more than
   in the others, whichever way they switched. Runs of the same deck with
   the mismatch of one group of devices held at zero, the random draws of
   the rest kept as they were, traced it to the VCM switches of slice 5.
   When bit 8 switches, every idle plate follows the top plate by about
   0.2 V, and its own VCM switch must bring it back before the next firing.
   Slice 5's 0.31 um NMOS, its gate boosted to only 1.21 V at slow_cold,
   has about 0.1 V of overdrive, which one mismatch sample halved, so its
   plate was still 50 mV off at the next firing. Attempts:

   a. Every VCM NMOS twice as wide, at least 0.6 um, with its boost
      divider twice as large: the MSB step spread 0.2 mV over three
      samples, but slow-mode droop at fast_hot rose from 0.042 to
      0.087 LSB (limit 0.05), since the gate of the VCM NMOS leaks the
      connected reservoir.
   b. The same widths at 0.18 and 0.26 um length: droop 0.150 and
      0.235 LSB, so the leakage goes with gate area.
   c. Bits 8 and 7 as drawn before and at least 1.0 um for the others,
      with a 24 fF divider floor: slice_settle 1.78 LSB at slow_cold,
      since the larger MIM share of bit 7's divider lowered its boosted
      gate to 1.19 V and its idle plate settled late.
   d. As c, with the divider at 12 fF for each micrometre of the switch
      (which leaves bits 8 and 7 as before): slice_settle 0.153, droop
      0.042 and recovery 0.024 LSB (signoff sim of the slice benches at
      their corners), and the MSB step spread 0.21 mV over
      the three slow_cold samples instead of 1.27 mV (steps runs of the
      samples' own decks). Taken.

6.7 A major carry too wide at every corner
   With mismatch off, the steps run gave bit 8 a step 0.77 mV (0.45 LSB)
   wider than all the smaller bits together plus one LSB at tt, and
   1.23 mV at fast_hot, so mismatch had only 0.25 LSB of the 0.7 LSB DNL
   limit left, and fast_hot sample 3 read 0.79 LSB at code 511. Cause:
   every bit's step falls short of the per-bit form by about 0.1 to
   0.4 mV, charge that its switches put on the plates, which is 0.1 % of
   bit 8's step but 0.6 to 1.6 % of bits 5 to 1. Fix: the sizing takes
   each bit's shortfall from the steps run at tt (SHORTFALL in the
   Makefile) and gives every bit the gain that brings its step in the
   transistors to bit 8's. The reservoirs of bits 5 to 1 grew by 24 to
   75 % in capacitance and bit 0's shrank by 16 % (adc_dc at tt, CI runs
   before and after), the reservoir unit went from 8.5 to 8.0 um, and the
   array's bounding box from 53,602 to 52,985 um2 (area row, CI run of
   2026-12-23).

6.8 No operating point for the top-plate run of one mismatch sample
   In the CI run of 2026-12-23 the model bench stopped at tt, mismatch
   sample 3: the AC run of the top plate found no operating point (gmin,
   source and transient stepping all failed), so the model rows of every
   corner read as not measured. Cause: the 1 Tohm shunt that gives the
   floating boost and latch nodes a DC path was too weak for that sample.
   The reservoir fault's check failed with it, as dnl_fast also failed
   without the fault. Fix: 10 Gohm. The same deck then gave C_T 1396.6 fF,
   and at sample 1 the top plates moved by 0.08 fF and the bottom-plate
   loads not at all; the model bench at tt then gave all three seeds
   (signoff sim).

6.9 A block run of the model bench stopped by too small a timestep
   In the whole .ci/run of 2026-12-23 on the 30 um comparator pair, the
   slice_slow block run of the model bench at fast_hot, seed 1, stopped at
   2.636 us with a timestep too small at node vrp, so the model rows at
   fast_hot read as not measured, and the reservoir fault's check failed
   with them, as in 6.8. Cause: the plain bench decks run at ngspice's
   trtol of 7 and, setting no trtol, had no stricter rerun. Fix:
   model.block_deck writes trtol=7 into a deck that sets none, so the rerun
   at trtol 1 of dalreso/converter.py applies to block runs as to segments
   (tests/test_rerun.py). That run's deck, run by hand at trtol 1 and at
   trtol 3, completed with droop shares of 1.8195e-4 and 1.8206e-4.

6.10 The reservoir fault on the whole model bench
   The quartered reservoir was caught on dnl_fast, which reran the model
   bench at three corners and three seeds one after another (38 minutes of
   wall in the CI run of dbb220e). A short model run on the capacitance
   runs alone, every other term off, read DNL 0.759 LSB at code 511 on the
   design at tt (signoff sim of the first model_array). Cause: the array is
   sized for each bit's step after its switch shortfall (6.7), so on the
   capacitances alone bits 5 to 1 have 0.5 to 1.5 % more gain than bit 8.
   Fix: the row dnl_array's bench, model_array, takes the shortfall that
   the array was sized for (the generated line of spice/cap_array.spice) as
   its switch terms, with leakage and comparator terms off, and the fault
   fails dnl_array. The design reads 0.162 LSB and the quartered reservoir
   4.707 LSB with 40 missing codes, in 16 s and 22 s of CPU. The nominal
   steps run's terms in their place gave 0.275 LSB.

6.11 Steps with mismatch off, and one seed in two draws
   The steps runs gave each bit's switch charge at each mismatch seed. The
   array run and the assembled decks draw capacitor mismatch in a different
   order from the same seed, so under capacitor mismatch alone at tt seed 1
   bit 7's plate moved by -0.60 fF in the assembled deck while its DAC
   capacitor moved by +0.22 fF in the array run, and each sample's inject
   terms took up the steps deck's own draw. Fix: the steps, boot_leak,
   slice_slow and comp_noise run from the corner's nominal sections, and
   the inject terms are taken against nominal capacitance runs; only the
   capacitance runs and the comparator's offset take the seed. At tt seed 1
   dnl_fast went from 0.455 to 0.279 LSB, dnl_slow from 0.439 to 0.247 and
   INL from 0.496 to 0.417 (model bench run by hand with one steps deck).
   Switch mismatch (6.6) no longer reaches the model's steps. leak_input
   went from 4.56e-13 to -3.7e-20 S: the seeded value fitted mismatch
   between the nine switch instances of boot_leak, not a dependence on the
   input.

6.12 One steps deck from the idle state
   The two steps decks, each from power-up with a warm-up conversion, cost
   about 700 s of the model bench's 820 s a seed at tt. Fix: one deck from
   the idle state of the corner runs a warm-up conversion, then pattern a,
   then its mirror b, at the settings of 1.11 (about 190 to 210 s). Against
   the two decks at tt with mismatch off, every bit's step is larger by the
   same share, about 1.5e-4 (71 uV for bit 8, 0.1 uV for bit 0), and the
   shifts move by at most 6 uV. The same start at the former settings gave
   67 uV for bit 8, so the start, not the settings, makes the change, as
   the later conversion of 6.2's note did.

