.. ---------------------------------------------------------------------------
.. design_review.rst  --  review of the plan and what covers each finding
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work for ordinary operation, for
limits, errors and mode changes, and for its budgets, and again after the
first transistor cut. The table below gives each failing case, its severity,
the fix taken into the plan, and the test or run that covers it in this
version. "Not built yet" means that the covering part stands in
signoff/pending. Figures are from the schematic blocks with the drawn array
extracted, in the whole .ci/run of 2026-12-23 on a fresh clone unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 24 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The full scale left out the top-plate parasitic, so a -0.5 dBFS tone
       set on the old span clips and reads 37.6 dB.
     - serious
     - Full scale is +/-G (512 C_u/C_T)(VRP - VRN) with the corner's C_T.
     - pytest: C_T = 562 C_u gives +/-0.897 V; the spectrum code reports
       codes at 0 and 1023. adc_sine takes its amplitude from the C_T that
       its own block run measures.
   * - 2
     - A model on the printed closed form with per-bit betas never gives
       codes 511 and 512.
     - serious
     - The model steps by the per-bit form; the printed form is only the
       code-error reference.
     - pytest: the per-bit form equals an independent nodal charge solution
       with unequal betas and with bottom-plate loads, and the printed form
       misses 511 and 512. model/dalreso_adc.sv steps by the per-bit form;
       the model bench finds no missing code at any corner and seed, DNL
       at most 0.552 LSB (slow_cold), from dalreso/histogram.py (pytest).
   * - 3
     - C_T taken from the array alone puts the closed-form code 5 LSB off.
     - serious
     - C_T is measured at every corner by a block run of the assembled top
       plate.
     - adc_dc measures C_T at each corner before its transient (1327.2,
       1428.0 and 1228.2 fF); pytest: 12 C_u less C_T moves the 0.85
       full-scale code by at least 8.
   * - 4
     - No state gave a valid first conversion.
     - serious
     - Defined idle state; the first conversion after RST_N or EN is not
       flagged; adc_dc starts from empty capacitors and discards one.
     - adc_dc starts every segment from power-up at every corner (row
       conversions, 8 of 8). The logic bench (row logic_bench, 0 failures in
       Verilator and Icarus) checks the idle state while RST_N or EN is low
       and no DRDY for the first conversion after either rises; the reset
       test finds no unknown output (row logic_reset). A 50 us EN-low
       transistor run was not made.
   * - 5
     - Comparator noise budgeted at slow_cold gives 56.0 dB at 85 C.
     - serious
     - Noise at most 0.5 mV rms at fast_hot.
     - comp_noise (.noise estimate) at fast_hot in blocks.toml, 187 uV
       with the 30 um pair (the crossings of doc/corners.rst were run with
       the 80 um pair). The model bench runs comp_noise at its own corner
       and draws a decision's noise from it; SNDR at least 60.13 dB (slow_cold).
   * - 6
     - In slow mode the off crossbar NMOS leaks a connected reservoir.
     - serious
     - Stacked off NMOS in the crossbar; droop term in the model.
     - slice_slow at fast_hot and at ff, 1.08 V, 85 C, row slice_droop
       (0.045 and 0.043 LSB of 0.05); adc_speed at fast_hot (row
       speed_shift, 0 LSB). The model takes each reservoir's droop from
       slice_slow at its corner; DNL at 250 kS/s at most 0.520 LSB (slow_cold).
   * - 7
     - 0.2 nA into each top plate droops the sides apart by 0.81 mV.
     - minor
     - 0.12 nA a side, with a T-switch.
     - boot_leak at fast_hot in blocks.toml, 0.076 nA; the same at the
       crossings (doc/corners.rst).
   * - 8
     - 17.2 pF recharges in 4.9 time constants, not 5.
     - minor
     - Residue below 0.25 LSB at slow_cold; G settled once C_T is measured.
     - adc_dc ends with the -0.85 and +0.85 pair and prints each reservoir
       after the sampling phase between them; row recharge_residue,
       0.239 LSB at slow_cold.
   * - 9
     - adc_sine was missing from the CPU budget.
     - minor
     - CPU budget for every run.
     - The README records the CPU and wall time of every bench.
   * - 10
     - DRDY lasted 8 clocks in slow mode.
     - minor
     - DRDY is a one-clock pulse in either mode.
     - rtl/sar_ctrl.sv registers DRDY for one clock; the logic bench
       checks one DRDY clock a conversion in both modes (row logic_bench,
       0 failures).
   * - 11
     - The boosted gate sees up to 1.77 V to the unsettled drain at
       fast_hot.
     - minor
     - No bootstrap device sees more than 1.32 V between two terminals.
     - boot_stress scans every terminal pair of every device at every
       corner and at ff_wcs. Still missed at fast_hot (1.362 V) and ff_wcs
       (1.359 V), after three recorded attempts; listed in signoff/pending.
   * - 12
     - Leakage came from a hot run at every corner.
     - minor
     - Leakage block runs at each corner.
     - boot_leak and slice_slow run at fast_hot, where leakage is highest,
       and once at the crossings (doc/corners.rst). The model bench runs
       both at each of its corners and seeds and prints the corner and seed
       of every parameter that it reads.
   * - 13
     - A connected reservoir also charges its bit's bottom-plate
       capacitance, which the per-bit form and the sizing left out: major
       carry 1.70 LSB with the first cut's loads.
     - serious
     - c_B,k in the per-bit form and the sizing; C_B,k measured at each
       corner; the load held to 0.05 C_u a unit on the two largest plates.
     - tests/test_bottom_plate.py (the two cases pass; the loaded form
       equals the nodal solution); adc_dc prints C_B,k at every corner and
       the sizing takes it (make array). The 28 and 14 fF budget is missed,
       31.52 and 19.36 fF at fast_hot; listed in signoff/pending.
   * - 14
     - At slow_cold the bit-7 plates were 65 mV apart at connection, so
       codes at +/-0.85 of full scale landed 8 LSB off.
     - serious
     - Self-resetting comparator; VCM switches sized for 0.25 LSB C_T/C_k;
       the partly boosted gate as the fallback.
     - code_error at every corner: 3, 2 and 2 LSB at tt, slow_cold and
       fast_hot (adc_dc), at the limit at tt since the crossbar PMOS were
       lengthened (doc/failures.rst 4.10); slice_recovery at slow_cold,
       0.024 LSB.
   * - 15
     - The top-plate common mode climbed from 0.45 to 0.68 V and lifted the
       connected plates 0.11 V above the supply.
     - serious
     - The remedy of 14; no plate or reservoir terminal beyond a rail by more
       than 0.1 V.
     - adc_dc prints the common mode at the firings (0.479 to 0.500 V) and
       the plate range (up to 1.129 V at fast_hot, no longer above the
       supply); row plate_rails. With the comparator's kick halved
       (doc/failures.rst 2.9) the plates dip 0.0999 V below ground at tt and
       0.0889 V at fast_hot, but 0.1397 V at slow_cold, where the
       conversion after power-up leaves them low into the first counted
       one; three attempts recorded, listed in signoff/pending.
   * - 16
     - At G = 0.97 the printed form lands up to 6 LSB from the closed-form
       code with 0.3 C_u a unit of load.
     - serious
     - G stays 0.985; the bottom-plate load is budgeted.
     - tests/test_forms.py: the per-bit form with each corner's measured
       C_B,k and C_T stays within 1 LSB of the printed form at the adc_dc
       inputs (tests/cases/capacitances_*.txt).
   * - 17
     - A reset driven by the decision alone either leaves the tail on or
       fires three or more times a clock.
     - serious
     - A done latch, set by the decision and cleared while the clock is low.
     - comp_speed at every corner: one firing a clock (rows comp_fires_once
       and comp_fires_only_once), no output change from 2 ns before to 1 ns
       after the sampling edge (comp_output_steady), fast and slow sequence.
   * - 18
     - A VCM gate boosted to VCM + VDDA sees up to 1.6 V to its drain at
       fast_hot.
     - serious
     - A capacitive fraction of the boost.
     - The boosted gate is precharged from VRP and kicked by a fraction of
       it, at most 1.30 V; slice_fast scans every terminal pair at fast_hot
       with the comparator firing (row slice_stress, 1.474 V, set by the
       plates' dip of 15, not by the boost); listed in signoff/pending.
   * - 19
     - CI took 38 to 48 minutes; adc_sine was one 35-minute run.
     - serious
     - No run over 15 minutes of wall time; records cut into segments;
       extraction measured and held to 8 minutes.
     - adc_dc, adc_speed and adc_sine run as segments side by side; Magic
       extracts the bare unit array in about 1 s. In the CI run adc_sine
       and adc_speed took 16.6 minutes and 16.8 minutes of wall time, over the
       15-minute aim, and the whole .ci/run 81.8 minutes, over the 30-minute aim;
       the planted reservoir fault runs the model bench nine times one
       after another (33 minutes). Both are listed in signoff/pending. The
       README's CPU and wall-time table comes from that run.
   * - 20
     - boot_settle converged only through ngspice's transient fallback of
       the operating point.
     - minor
     - Every bench with a latch or boosted node starts from a power-up ramp
       or a stated initial condition.
     - boot_settle and boot_leak ramp up with uic; the converter benches
       start with uic; the comparator benches state their initial nodes;
       dalreso/ngspice.py fails any converter run with a transient operating
       point in its log.
   * - 21
     - S_k read as bit k and the lower bits puts tt codes up to 5 LSB off
       the closed form.
     - minor
     - Datasheet section 4 names equation 4.5, with S_k over bit k and the
       earlier bits.
     - adc_dc (row code_error)
