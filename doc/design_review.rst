.. ---------------------------------------------------------------------------
.. design_review.rst  --  review of the plan and what covers each finding
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work for ordinary operation, for
limits, errors and mode changes, and for its budgets. Findings 1 to 6 are
serious. The table below gives each failing case, the fix taken into the
plan, and the test or run that covers it in this version. "Not built yet"
means that the covering part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The full scale left out the top-plate parasitic, so a -0.5 dBFS tone
       set on the old span clips and reads 37.6 dB.
     - Full scale is +/-G (512 C_u/C_T)(VRP - VRN) with the corner's C_T.
     - pytest: C_T = 562 C_u gives +/-0.897 V; the spectrum code reports
       codes at 0 and 1023. adc_sine takes its amplitude from the measured
       typical C_T (make tone).
   * - 2
     - A model on the printed closed form with per-bit betas never gives
       codes 511 and 512.
     - The model steps by the per-bit form; the printed form is only the
       code-error reference.
     - pytest: the per-bit form equals an independent nodal charge solution
       with unequal betas, and the printed form misses 511 and 512. The model
       and its histogram are not built yet.
   * - 3
     - C_T taken from the array alone puts the closed-form code 5 LSB off.
     - C_T is measured at every corner by a block run of the assembled top
       plate.
     - adc_dc measures C_T at each corner before its transient; pytest: 12
       C_u less C_T moves the 0.85 full-scale code by at least 8.
   * - 4
     - No state gave a valid first conversion.
     - Defined idle state; the first conversion after RST_N or EN is not
       flagged; adc_dc starts from empty capacitors and discards one.
     - adc_dc power-up start at every corner (row conversions). The logic
       bench and the 50 us EN-low run are not built yet.
   * - 5
     - Comparator noise budgeted at slow_cold gives 56.0 dB at 85 C.
     - Noise at most 0.5 mV rms at fast_hot.
     - comp_noise (.noise estimate) at every corner in blocks.toml, goal
       500 uV. Feeding it to the model is not built yet.
   * - 6
     - In slow mode the off crossbar NMOS leaks a connected reservoir.
     - Stacked off devices in the crossbar; droop term in the model.
     - adc_speed at fast_hot (row speed_shift). The bit-slice droop block run
       and the model's droop term are not built yet.
   * - 7
     - 0.2 nA into each top plate droops the sides apart by 0.81 mV.
     - 0.12 nA a side, with a T-switch.
     - boot_leak at every corner in blocks.toml, goal 0.12 nA.
   * - 8
     - 17.2 pF recharges in 4.9 time constants, not 5.
     - Residue below 0.25 LSB at slow_cold; G settled once C_T is measured.
     - adc_dc prints every reservoir voltage at the end of the last sampling
       phase at each corner. The -0.85 then +0.85 pair is not run yet.
   * - 9
     - adc_sine was missing from the CPU budget.
     - CPU budget for every run.
     - The README records the CPU time of every bench at each corner run.
   * - 10
     - DRDY lasted 8 clocks in slow mode.
     - DRDY is a one-clock pulse in either mode.
     - rtl/sar_ctrl.sv registers DRDY for one clock. The logic bench that
       counts it is not built yet.
   * - 11
     - The boosted gate sees up to 1.77 V to the unsettled drain at
       fast_hot.
     - No bootstrap device sees more than 1.32 V between two terminals.
     - boot_stress scans every terminal pair of every device, goal 1.32 V in
       blocks.toml. Still missed at fast_hot (1.362 V); listed in
       signoff/pending.
   * - 12
     - Leakage came from a hot run at every corner.
     - Leakage block runs at each corner.
     - boot_leak runs at each corner. The model that prints the corner of
       each parameter is not built yet.
   * - 13
     - The per-bit form leaves out the bottom-plate capacitance that each
       reservoir must charge; at 0.3 C_u a unit the plan's betas give about
       +0.8 LSB of DNL at mid-scale.
     - Carry each bit's bottom-plate capacitance in the per-bit form, the
       sizing and the model.
     - Not built yet; listed in signoff/pending. The case holds: the nodal
       charge solution in tests/test_bottom_plate.py gives a major carry of
       1.95 LSB with 0.3 C_u a unit and 1.70 LSB with the schematic's
       estimated wire and junction loads, against 1.0 without them. Both
       stand as expected failures until the per-bit form and the sizing carry
       the load. adc_dc stays within 2 LSB of the closed form at tt, which
       does not bound DNL.
