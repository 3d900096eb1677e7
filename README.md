# Dalreso

Dalreso is a 10-bit differential SAR ADC hard macro on IHP SG13G2 for a
general-purpose microcontroller. It converts at 2 MS/s, or at 250 kS/s with
SLOW high, from a 32 MHz clock and a 1.2 V supply, and needs no reference
buffer. Each bit that switches takes its charge from a reservoir capacitor of
its own, precharged from VRP and VRN while the input is sampled. The circuit
is hand-written SPICE with sg13_lv MOS and cap_cmim, and the sequencer is
SystemVerilog on sg13g2_stdcell.

## 1. Block diagram

The signal path is shown below.

```
            VRP ---+--------------------------------+        VCM
            VRN ---+  9 floating reservoirs C_R,k,  |         |
                   |  precharged while sampling     |         |
                   +---------------+----------------+         |
                                   |                          |
                   +---------------+--------------------------+-----+
                   | bit_slice x9: VCM switches, stacked crossbar,    |
                   | precharge switches, break-before-make            |
                   +------+--------------------------------+----------+
                          | bottom plates P                | bottom plates N
 INP -- bootstrap_switch -- TOPP [ cap_array P ]   [ cap_array N ] TOPN -- bootstrap_switch -- INN
                          |                                |
                          +------> comparator <------------+
                                        |
                        sar_ctrl (SystemVerilog, sg13g2_stdcell)
                          CLK  RST_N  EN  SLOW  ->  DOUT[9:0]  DRDY
```

| Block | File | Function |
|---|---|---|
| bootstrap_switch | spice/bootstrap_switch.spice | bootstrapped T-switch onto one top plate, middle node to VCM in hold |
| comparator | spice/comparator.spice | NMOS StrongARM latch with SR output latch |
| bit_slice | spice/bit_slice.spice | VCM switches, crossbar to the floating reservoir, precharge switches |
| cap_array | spice/cap_array.spice | DAC capacitors of both sides, dummies and the nine reservoirs |
| sar_core | spice/sar_core.spice | the blocks above with estimated wiring |
| sar_adc | spice/sar_adc.spice | sar_core with the kit buffers between it and the logic |
| sar_ctrl | rtl/sar_ctrl.sv | 16-cycle sequence, slow-mode divide, DOUT and DRDY |

The pins are listed in this table.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, 0.5 V common mode |
| VRP, VRN | input | reference pair, 1.0 V and 0 V |
| VCM | input | 0.5 V |
| CLK | input | 32 MHz clock |
| RST_N | input | reset, asserted low |
| EN | input | conversions run continuously while high |
| SLOW | input | high selects 250 kS/s, taken at a conversion boundary |
| DOUT[9:0] | output | offset-binary code |
| DRDY | output | high for one clock when DOUT is new; not raised for the first conversion after RST_N or EN rises |

## 2. Results

The table gives the figures of this version. Every figure is from a
schematic simulation (sg13_lv MOS with junction areas, cap_cmim, estimated
wire loads, kit standard cells at transistor level and sar_ctrl in Icarus
through d_cosim). None is from an extracted layout or from the model, which
are not built yet. The run that made each figure is named beside it.

The converter rows come from one whole run of .ci/run, that is
`signoff run signoff/dalreso.toml` and `signoff run signoff/blocks.toml`, on
the sources of this version.

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| SNDR, 32-point coherent tone at 937.5 kHz, -0.49 dBFS | 56 dB | 60.06 dB | | | adc_sine, schematic |
| Code error against the closed form, 8 DC inputs | 3 LSB | 2 | 8 (unmet) | 2 | adc_dc, schematic |
| Valid conversions of 8 | 8 | 8 | 8 | 8 | adc_dc, schematic |
| Analog power (VDDA, VRP, VRN, VCM) at 2 MS/s | 70 uW | 13.2 uW | 9.7 uW | 18.4 uW | adc_dc, schematic |
| Interface cell power (logic supply) | reported | 3.0 uW | 2.4 uW | 4.1 uW | adc_dc, schematic |
| Code shift between 2 MS/s and 250 kS/s, 4 inputs | 1 LSB | | | 0 | adc_speed, schematic |
| Measured C_T | | 1169.6 fF | 1260.4 fF | 1062.1 fF | adc_dc, schematic |
| Full scale, differential | | +/-0.935 V | +/-0.947 V | +/-0.935 V | adc_dc, schematic |
| Comparator offset sigma, 40 samples | 3 mV | 1.93 mV | | | comp_offset, schematic |
| Comparator decision, 0.25 LSB | 10 ns | | 3.88 ns | | comp_speed, schematic |
| Comparator noise (.noise estimate) | 0.5 mV rms | | | 0.185 mV rms | comp_noise, schematic |
| Bootstrap worst terminal pair | 1.32 V | | | 1.362 V (unmet) | boot_stress, schematic |
| Bootstrap hold leakage | 0.12 nA | | | 0.076 nA | boot_leak, schematic |
| Bootstrap tracking error after a full-scale step | 0.175 mV | | 0.0001 mV | | boot_settle, schematic |

The tone record has no code at 0 or 1023.

Rows not met yet, and parts not built yet, are listed in signoff/pending,
which CI prints.

## 3. Use

Two commands set the converter up. The first builds the logic and runs the
whole converter at the typical corner, printing its codes, the closed-form
codes, the code error, the analog power and the measured C_T. The second runs
every test and the sign-off as CI does.

```
make typical
.ci/run
```

The sign-off is the `signoff` command, a tool that the project needs and
does not contain. It judges every row of signoff/dalreso.toml and
signoff/blocks.toml at the corners the rows name. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in
signoff/pending. ngspice, Icarus Verilog, make and the IHP SG13G2 kit under
$PDK_ROOT are needed as well. .ci/run installs pytest and numpy from PyPI.

Other make targets are `array` (writes the reservoir sizes into
cap_array), `tone` (writes the test tone of adc_sine from the typical C_T),
`test` (pytest) and `signoff`.

## 4. Sizing

The unit capacitor is one 1.15 um square cap_cmim (2.168 fF at the typical
corner). Each reservoir ratio beta_k is sized bit by bit so that every bit
has the same gain G, by dalreso/closed_form.py, and `make array` writes the
sizes into the generated part of cap_array. G is 0.985. The top-plate
parasitic was first taken as 50 C_u. The block run of the assembled top plate
at tt measures C_T = 1169.6 fF, that is 539.6 C_u, or 26.6 C_u of parasitic
beside the 513 units, and the reservoirs are now sized for 27 C_u. G = 0.985
is kept. At that gain the printed closed form stays within 2 LSB of the
array, and at slow_cold every reservoir ends the last sampling phase of the
adc_dc run within 0.21 mV (0.12 LSB) of the 1.0 V reference, below the
0.25 LSB criterion, so the smaller reservoirs of G = 0.98 are not needed.

The full scale is +/-G (512 C_u/C_T)(VRP - VRN) with the corner's measured
C_T. It is +/-0.935 V at tt, +/-0.947 V at slow_cold and +/-0.935 V at
fast_hot (adc_dc, schematic).

## 5. Benches and CPU time

Each bench runs ngspice on one thread. The CPU times below were measured on
this machine in the whole run of .ci/run named in section 2, on 8 cores,
which took 38 minutes of wall time.

| Bench | Kind | Rows | CPU time |
|---|---|---|---|
| comp_offset | deck, 40 mismatch samples at tt | comparator_offset | about 9 min in all (185 s of wall time on 3 cores, not timed in CI) |
| adc_dc | command: C_T block runs, then 5.9 us of transient | code_error, conversions, analog_power | 605 s at tt, 660 s at slow_cold, 616 s at fast_hot |
| adc_speed | command: 4 fast and 4 slow conversions, 23 us of transient | speed_shift | 1354 s at fast_hot |
| adc_sine | deck with a post script, 17 us of transient | sine_typical | about 35 min at tt (read from the process table; the deck prints no CPU time) |
| boot_stress, boot_settle, boot_leak, comp_speed, comp_noise | decks | blocks.toml rows | under 20 s each |

CI therefore takes about 40 minutes on 8 cores, over the 30 minutes aimed at,
because adc_sine and adc_speed are single long transients.


## 6. Documents

doc/design_review.rst holds the review of the plan and what covers each
finding. doc/failures.rst holds each design failure met, with its cause and
fix.
