.. ---------------------------------------------------------------------------
.. datasheet.rst  --  Dalreso converter macro datasheet
.. ---------------------------------------------------------------------------

Dalreso 10-bit SAR ADC macro
============================

1. Description
--------------

Dalreso is a 10-bit differential successive-approximation converter macro
for IHP SG13G2. It converts at 2 MS/s from a 32 MHz clock, or at 250 kS/s
with SLOW high, on a 1.08 to 1.32 V supply from -40 to 85 C. The reference
pins need no buffer. Each bit that switches takes its charge from a
reservoir capacitor of its own, which is precharged from VRP and VRN while
the input is sampled, so the reference pins see only the refill of the
reservoirs during sampling.

Each side holds a binary array of 511 MIM units (bits 8 to 0) beside a
bootstrapped sampling switch, with merged-capacitor switching: every bottom
plate rests at VCM and is connected across its bit's reservoir, one way or
the other, by its decision. A StrongARM latch compares the two top plates,
and a synchronous sequencer on sg13g2_stdcell runs the search, the slow-mode
divide and the output register.

2. Pins
-------

The pins of the macro are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, 0.5 V common mode
   * - VRP, VRN
     - input
     - reference pair, 1.0 V and 0 V
   * - VCM
     - input
     - 0.5 V, rest level of the bottom plates and hold level of the
       sampling switches
   * - CLK
     - input
     - 32 MHz clock
   * - RST_N
     - input
     - reset, asserted low
   * - EN
     - input
     - conversions run back to back while high
   * - SLOW
     - input
     - high selects 250 kS/s, taken at a conversion boundary
   * - DOUT[9:0]
     - output
     - offset-binary code of the last conversion
   * - DRDY
     - output
     - high for one clock when DOUT is new
   * - VDDA, VSSA
     - supply
     - analog supply of the sampling switches, slices and comparator
   * - VDDD, VSSD
     - supply
     - logic supply of the sequencer and the interface cells

The code is 512 + 512 vin / FS, rounded down and held between 0 and 1023,
where vin = INP - INN and FS is the full scale of section 4.

3. Operation
------------

3.1 Conversion sequence
~~~~~~~~~~~~~~~~~~~~~~~

A conversion takes 16 steps. At 2 MS/s a step is one clock; with SLOW high
it is eight clocks, so a conversion takes 128 clocks and every interval
below grows eightfold. The sequence is given in this table.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Steps
     - Time at 2 MS/s
     - Action
   * - 0 to 5
     - 0 to 187.5 ns
     - The input is tracked on the top plates and every reservoir is
       precharged from VRP and VRN. The input is sampled at the rising
       clock edge that ends step 5.
   * - 6 to 15
     - 187.5 to 500 ns
     - One decision a step. The comparator fires while CLK is low in the
       last clock of the step, and the rising edge that ends the step takes
       the decision and connects the next bit's reservoir (bits 8 to 0 after
       decisions 1 to 9).
   * - end of 15
     - 500 ns
     - DOUT takes the ten decisions and DRDY rises for one clock, while the
       next conversion starts tracking.

The delay from the sampling edge to new data is 10 steps, 312.5 ns at
2 MS/s and 2.5 us at 250 kS/s. DRDY is one clock wide in both modes.

3.2 Start, idle and mode change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While RST_N or EN is low the macro is idle: the sampling switches are open,
the comparator clock is low, every bottom plate rests at VCM and the
reservoirs are held on VRP and VRN. RST_N clears DOUT; EN low keeps the last
code. The first conversion after RST_N or EN rises is not flagged by DRDY,
because the reservoirs and boosted gates start it from rest. SLOW is
sampled at each conversion boundary, so a change takes effect with the next
conversion and never stretches one half done. EN falling mid-conversion
abandons it without a DRDY.

4. Electrical characteristics
-----------------------------

The converter is signed off at three corners, which this table defines.
The figures below are from the CI run of 2026-12-23, on commit 3697cf6 (a whole run
of .ci/run on a fresh clone, which ran ``signoff run`` on every
configuration in signoff/).

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 24

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, MIM, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Every figure names its source: model (model/dalreso_adc.sv with parameters
from block runs at the same corner and seed, worst of three mismatch
seeds), transistors (the schematic blocks with the drawn array as Magic
extracts it, mismatch off unless stated) or schematic (a block without the
array). The main characteristics are given in this table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 11

   * - Characteristic
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Resolution
     -
     - 10 bits
     - 10 bits
     - 10 bits
     -
   * - Full scale, differential, V
     -
     - +/-0.910
     - +/-0.916
     - +/-0.902
     - extracted array
   * - SNDR, 995.6 kHz tone at -0.5 dBFS, 4096 codes, dB
     - at least 56
     - 60.36
     - 60.13
     - 60.34
     - model
   * - DNL at 2 MS/s, LSB
     - at most 0.7
     - 0.455
     - 0.552
     - 0.342
     - model
   * - DNL at 250 kS/s, LSB
     - at most 0.7
     - 0.439
     - 0.520
     - 0.354
     - model
   * - INL, LSB
     - at most 1 (stretch)
     - 0.540
     - 0.660
     - 0.409
     - model
   * - Missing codes
     - none
     - none
     - none
     - none
     - model
   * - SNDR, 937.5 kHz tone, 32 codes, dB
     - at least 56
     - 60.54
     -
     -
     - transistors
   * - Code error against the closed form, 8 DC inputs, LSB
     - at most 3
     - 3
     - 2
     - 2
     - transistors
   * - Model against transistors, mean code difference, LSB
     - at most 1
     - 0.625
     - 0.125
     - 0.750
     - model and transistors
   * - Code shift, 2 MS/s against 250 kS/s, 4 inputs, LSB
     - at most 1
     -
     -
     - 0
     - transistors
   * - Comparator offset sigma, 40 samples, mV
     - at most 3
     - 1.383
     - 1.378
     - 1.392
     - schematic
   * - Comparator noise (.noise estimate), uV rms
     - at most 500
     -
     -
     - 187
     - schematic
   * - Analog power at 2 MS/s (VDDA, VRP, VRN, VCM), uW
     - at most 70
     - 10.65
     - 8.74
     - 15.35
     - transistors
   * - Interface cell power (VDDD), uW
     - reported
     - 2.57
     - 2.09
     - 3.54
     - transistors
   * - Sequencer power at 32 MHz, 0.1 toggle rate, uW
     - reported
     - 134.8
     -
     -
     - routed logic, typical Liberty corner
   * - Top-plate capacitance C_T, fF
     -
     - 1327.2
     - 1428.0
     - 1228.2
     - extracted array

The full scale is +/-G (512 C_u / C_T)(VRP - VRN), so it follows the
corner's measured C_T. The tone of the model reads about -0.2 dBFS in codes
at -0.5 dBFS of that full scale, and neither tone reaches code 0 or 1023.
The analog power includes the charge drawn from VRP, VRN and VCM. The
closed-form code of the code-error row is that of equation 4.5 in *The
Low-Power Interface Circuits for Energy-Constrained Sensing Applications*
(doctoral dissertation, University of Washington, 2019), section 4.2.2,
taken with each bit's beta_k and with S_k the sum of C_i/C_T over bit k and
the bits decided before it, where C_k, C_R,k and C_T are those of the
corner's AC runs (section 6) and the eight inputs sit at that form's code
centres from -0.85 to +0.85 of full scale. The
model's spectrum at its lowest SNDR (slow_cold, seed 1) and its DNL and INL
at its largest DNL (slow_cold, seed 1), both from the CI run, are shown in
these plots, which ``make plots`` draws from the runs' own records.

.. image:: model_spectrum.png

.. image:: model_linearity.png

One conversion of the transistor run at tt (adc_dc, first segment) is
shown below: the top-plate difference steps toward zero bit by bit, and
each reservoir drops when its bit connects and refills while the next input
is sampled.

.. image:: conversion.png

5. Reservoir sizing
-------------------

Each bit's reservoir ratio beta_k = C_R,k / C_k is sized so that its step
in the transistors has bit 8's gain, G = 0.985 in the per-bit closed form
with the bit's bottom-plate load C_B,k (dalreso/closed_form.py,
``make array``). The sizing takes the drawn array as the block runs measure
it at tt: a unit of 2.324 fF with its TopMetal1 coupling, 89 units of
top-plate parasitic beside the 512 of a side, the loads of the Makefile,
and each bit's step shortfall, the share by which its step in the
transistors falls short of the per-bit form (the steps run of the model's
block runs at tt with mismatch off, then one deck of three conversions, on
the array drawn before this correction; doc/failures.rst 6.7). The 89 units were measured with the
80 um comparator pair; with the 30 um pair they are 59 at tt, which moves
no bit's gain against bit 8 by more than 0.0006 in the per-bit form
(doc/failures.rst 2.9), so the array was not resized. Bits 8 to 3 are whole 8.0 um units,
bits 2 to 0 one MIM each. The sizes are given in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 10 22 12 12 14 12

   * - Bit
     - C_k, units
     - Reservoir MIM, um
     - beta designed
     - beta drawn
     - Shortfall, %
     - C_R,k, pF
   * - 8
     - 256
     - 126 of 8.00 x 8.00
     - 20.54
     - 20.61
     - 0.11
     - 12.26
   * - 7
     - 128
     - 52 of 8.00 x 8.00
     - 16.98
     - 17.01
     - 0.17
     - 5.06
   * - 6
     - 64
     - 24 of 8.00 x 8.00
     - 15.84
     - 15.70
     - 0.20
     - 2.33
   * - 5
     - 32
     - 14 of 8.00 x 8.00
     - 18.04
     - 18.32
     - 0.64
     - 1.36
   * - 4
     - 16
     - 7 of 8.00 x 8.00
     - 18.14
     - 18.32
     - 0.75
     - 0.68
   * - 3
     - 8
     - 5 of 8.00 x 8.00
     - 26.98
     - 26.17
     - 1.55
     - 0.49
   * - 2
     - 4
     - 1 of 14.10 x 13.85
     - 31.74
     - 31.74
     - 1.63
     - 0.30
   * - 1
     - 2
     - 1 of 10.61 x 10.43
     - 36.06
     - 36.06
     - 1.23
     - 0.17
   * - 0
     - 1
     - 1 of 7.75 x 7.50
     - 37.99
     - 37.99
     - -0.71
     - 0.09

C_R,k is beta drawn times C_k at the 2.324 fF unit. The reservoirs hold
22.7 pF in all, against 1.19 pF of DAC per side. The
full scale is +/-G (512 C_u / C_T)(VRP - VRN) with the corner's measured
C_T and unit.

6. Real-number model
--------------------

model/dalreso_adc.sv is a real-number SystemVerilog model of the analog
part, driven by rtl/sar_ctrl.sv itself. It runs in Verilator and in Icarus,
which gave the same codes in every model run (row model_simulators). Bit k
moves the top plates by the per-bit closed form with its bottom-plate term,
from C_k, C_B,k, beta_k and C_T, and by the voltage that its reservoir holds
when it connects. The comparator decides on the top plates with its offset
and a seeded Gaussian noise sample a decision. The top plates droop through
the leakage of the off sampling switches over the hold time of each mode,
and each connected reservoir droops through its slice, so the slow mode
differs from the fast one by the same physics as in the transistors. The
charge that a reservoir gives up stays missing until the next precharge,
which refills it with a time constant, so each conversion carries the
residue of the one before.

Every parameter comes from block runs of the model bench at the same corner
and mismatch seed, never from a typed value. The bench prints each
parameter with its source, which this table lists.

.. list-table::
   :header-rows: 1
   :widths: 22 30 36

   * - Parameter
     - Block run
     - Note
   * - C_k, C_R,k
     - array (AC, extracted array)
     - mean of the two sides
   * - C_B,k
     - bottom_plate (AC, extracted array with the slices)
     - plate side of the crossbar
   * - C_T
     - top_plate (AC, assembled top plate)
     -
   * - offset
     - comp_offset, this seed
     -
   * - noise
     - comp_noise (.noise)
     - an estimate: ngspice has no periodic noise analysis
   * - leak_top, leak_input
     - boot_leak
     - fit of each side's leakage to its top plate and input
   * - droop_k
     - slice_slow
     - bits 8 and 7 measured; bits 6 to 0 take bit 7's share
   * - inject_k, shift_k
     - steps_a and steps_b (the assembled macro, its logic replaced by
       sources)
     - each bit's step shortfall and shift, switched one way in each run
   * - recharge_tau
     - array and the reference pins
     - an estimate: 2 kohm times the sum of C_R,k, switches left out

The model bench (bench/model.py) runs a coherent tone of 2039 cycles in 4096
conversions at -0.5 dBFS of the corner's full scale, 995.6 kHz at 2 MS/s,
and slow ramps at both speeds with 64 hits a code, from which
dalreso/histogram.py takes DNL and INL.

7. Logic
--------

rtl/sar_ctrl.sv is the sequencer, synthesised by the kit's stock
OpenROAD flow (flow/, read through Yosys' read_slang). The comparator clock
is the inverted clock gated by an enable that passes a latch open while
CLK is high, so no late change of the enable cuts a pulse short, and the
flow constrains it as a generated clock. The figures of the CI run are
given in this table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 20

   * - Figure
     - Limit
     - Result
   * - Failed checks of the self-checking bench, Verilator and Icarus
     - 0
     - 0
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 3.987 ns (slow)
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.128 ns (fast)
   * - Routing DRC, antenna, slew, capacitance and fanout violations
     - 0
     - 0
   * - Cells and cell area after synthesis
     -
     - 204, 4,130 um2
   * - Cell area after placement, clock tree and routing
     -
     - 4,779 um2, 55 % of the core

The self-checking bench (rtl/tb/sar_ctrl_tb.sv) runs sar_ctrl around the
model in both simulators. It checks 16 clocks a conversion, the eightfold
slow mode taking effect at a conversion boundary, DOUT against the model's
decisions, one DRDY clock a conversion in both modes, no DRDY for the
first conversion after RST_N or EN rises, the idle state while RST_N or EN
is low, and SLOW and EN toggled mid-conversion. The reset test
(rtl/tb/reset_tb.sv) fails on any unknown output after reset.

8. Layout
---------

The array of both sides' DAC units, its dummy ring and the nine
reservoirs is drawn in Magic from layout/cap_array.tcl, common-centroid by
strips, and checked with the kit's KLayout DRC deck and netgen LVS. Its
bounding box is 52,985 um2 (area row of signoff/cap_array.toml, CI run),
against a limit of 55,200 um2. The slices, sampling switches, comparator
and sequencer are not drawn yet; their figures are from the schematic with
estimated wire loads.

.. image:: cap_array.png

9. Open items
-------------

signoff/pending lists what stays open, each with its best figure:

* a connected bottom plate stands 0.1397 V below ground at slow_cold, at
  the start of the first counted conversion after the conversion that
  follows power-up, against a 0.1 V margin (0.0999 V at tt, 0.0889 V at
  fast_hot; transistors; three attempts in doc/failures.rst 2.9);
* the bottom-plate load of the 256 and 128-unit bits is 31.52 and
  19.36 fF at fast_hot, against 28 and 14 fF;
* the largest terminal pair of the bootstrap switch reaches 1.362 V and
  that of the slice 1.474 V, against 1.32 V (schematic);
* the whole CI run takes longer than its 30-minute aim, and its two
  longest runs longer than 15 minutes.

In the CI run cap_array.toml ended in SIGNOFF PASS and dalreso.toml and
blocks.toml in SIGNOFF OPEN: all that failed stands on that list.
