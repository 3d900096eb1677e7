.. ---------------------------------------------------------------------------
.. corners.rst  --  block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

Crossings of the ranges
=======================

The converter is signed off at tt, slow_cold (MOS ss, 1.08 V, -40 C,
passives wcs) and fast_hot (MOS ff, 1.32 V, 85 C, passives bcs). The ranges
of the specification allow three more crossings, and each block's short
benches were run once at each of them, outside CI. Those runs were made
with the comparator's 80 um input pair; since it was narrowed to 30 um
(doc/failures.rst 2.9) the comparator benches and the benches that fire a
comparator beside their block (slice_fast, slice_slow, boot_settle,
boot_stress) have run again only at the corners of blocks.toml, which
include ff_low_hot and ff_wcs for the rows that bind there, and not at
every crossing below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 16

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors, MIM, HBT
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs

ss at 1.08 V and -40 C with the passives at wcs is slow_cold itself. The
runs were made by these commands, which write a copy of the configuration
with the crossings in place of its corners to build/crossings/, so that
nothing of them is signed off or run in CI:

::

   python3 bench/crossings.py boot_settle boot_leak boot_stress comp_speed comp_noise -j 2
   python3 bench/crossings.py slice_fast slice_switch slice_slow slice_load -j 1
   python3 bench/crossings.py array_ac --config signoff/cap_array.toml -j 1

Every figure is from the schematic blocks; the slice benches and array_ac
take the drawn array as extracted by Magic. The slice figures are from the
slice with its crossbar PMOS at 0.26 um (doc/failures.rst 4.10); the first
run, with the crossbar PMOS at 0.13 um, gave slice_droop 0.066 LSB at
ff_low_hot. The slice figures below also predate the wider VCM switches of
bits 6 to 0 (doc/failures.rst 6.6), which were not run at the crossings;
slice_droop at ff_low_hot and slice_stress at ff_wcs are rows of CI, which
judges the slice as drawn now there.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 12

   * - Row (bench)
     - Budget
     - ff_low_hot
     - ff_wcs
     - ss_bcs
     - Corners of the row in CI
   * - boot_settle, mV (boot_settle)
     - 0.175
     - 0.014
     - 0.022
     - 0.00001
     - slow_cold
   * - boot_leak, nA (boot_leak)
     - 0.12
     - 0.076
     - 0.076
     - 0.00002
     - fast_hot
   * - boot_stress, V (boot_stress)
     - 1.32
     - 1.115
     - 1.359, missed
     - 1.163
     - every corner and ff_wcs; 1.362 at fast_hot, missed
   * - comp_decision, ns (comp_speed)
     - 10
     - 7.67
     - 5.41
     - 6.18
     - slow_cold
   * - comp_fires_once and only_once, firings a clock (comp_speed)
     - 1
     - 1
     - 1
     - 1
     - every corner
   * - comp_output_steady, edges (comp_speed)
     - 0
     - 0
     - 0
     - 0
     - every corner
   * - comp_energy, pJ (comp_speed)
     - 0.5
     - 0.319
     - 0.495
     - 0.319
     - tt
   * - comp_noise, uV rms, .noise estimate (comp_noise)
     - 500
     - 124
     - 119
     - 77
     - fast_hot
   * - slice_settle, LSB (slice_slow)
     - 0.25
     - 0.103
     - 0.065
     - 0.102
     - slow_cold
   * - slice_droop, LSB (slice_slow)
     - 0.05
     - 0.042
     - 0.035
     - 0.002
     - fast_hot and ff_low_hot
   * - slice_bbm, ns, at least (slice_switch)
     - 0
     - 0.200
     - 0.131
     - 0.377
     - every corner
   * - slice_recovery, LSB (slice_fast)
     - 0.25
     - 0.016
     - 0.017
     - 0.043
     - slow_cold
   * - slice_stress, V (slice_fast)
     - 1.32
     - 1.249
     - 1.473, missed
     - 1.291
     - fast_hot and ff_wcs; missed at both
   * - slice_load, fF (slice_load)
     - 10 (stretch)
     - 5.31
     - 5.23
     - 4.95
     - every corner
   * - carry_error, LSB (array_ac, cap_array.toml)
     - 0.25
     - -0.156
     - -0.131
     - -0.156
     - every corner

Three cases missed a budget. slice_droop at ff_low_hot was mended (the
crossbar PMOS at twice the minimum length, doc/failures.rst 4.10), and
blocks.toml keeps the case: its corner ff_low_hot is one of slice_droop's.
boot_stress and slice_stress miss at ff_wcs by about what they miss at
fast_hot, for the same causes (doc/failures.rst 3.5 and 4.9); blocks.toml
keeps ff_wcs as a corner of both rows, and both stay in signoff/pending.

The comparator's offset benches and cap_match, which draw 40 mismatch
samples, were not run at the crossings.
