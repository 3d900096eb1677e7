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
| comparator | spice/comparator.spice | NMOS StrongARM latch with SR output latch, reset by its own done latch |
| bit_slice | spice/bit_slice.spice | boosted VCM switches, crossbar to the floating reservoir, precharge switches |
| cap_array | spice/cap_array.spice, layout/cap_array.tcl | DAC units of both sides, dummy ring and the nine reservoirs, one instance a unit; drawn in Magic |
| sar_core | spice/sar_core.spice | the blocks above; the array's wiring comes from its extraction |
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

The table gives the figures of this version and names the bench that made
each. They come from one whole run of .ci/run on a fresh clone on
2026-12-23, on commit 3697cf6, called the CI run below, which ran `signoff run` on
signoff/dalreso.toml, signoff/blocks.toml and signoff/cap_array.toml.
Transistor figures are from simulation of the schematic blocks (sg13_lv MOS
with junction areas, kit standard cells at transistor level, sar_ctrl in
Icarus through d_cosim) with the drawn cap_array as Magic extracts it
(capacitance only); the bootstrap and comparator block rows simulate no
array. Model figures are from model/dalreso_adc.sv with parameters from the
block runs of its bench at the same corner and mismatch seed; each is the
worst of three seeds. The worst corner is in bold where a row runs at more
than one.

| Figure | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| SNDR, 4096-point tone at 995.6 kHz, -0.5 dBFS | at least 56 dB (stretch 58) | 60.36 dB | **60.13 dB** | 60.34 dB | model | model |
| DNL at 2 MS/s | at most 0.7 LSB | 0.455 LSB | **0.552 LSB** | 0.342 LSB | model | model |
| DNL at 250 kS/s | at most 0.7 LSB | 0.439 LSB | **0.520 LSB** | 0.354 LSB | model | model |
| INL, both speeds (stretch) | at most 1 LSB | 0.540 LSB | **0.660 LSB** | 0.409 LSB | model | model |
| Tone codes that differ between Verilator and Icarus | 0 | 0 | 0 | 0 | model | model |
| Model against transistors, mean absolute code difference, 8 DC inputs | at most 1 LSB | 0.625 | 0.125 | **0.750** | model and transistors | adc_dc |
| SNDR, 32-point coherent tone at 937.5 kHz, -0.21 dBFS | at least 56 dB | 60.54 dB | | | transistors | adc_sine |
| Code error against the closed form, 8 DC inputs | at most 3 LSB | **3** | 2 | 2 | transistors | adc_dc |
| Valid conversions of 8 | 8 | 8 | 8 | 8 | transistors | adc_dc |
| Analog power (VDDA, VRP, VRN, VCM) at 2 MS/s | at most 70 uW | 10.65 uW | 8.74 uW | 15.35 uW | transistors | adc_dc |
| Interface cell power (logic supply), reported | | 2.57 uW | 2.09 uW | 3.54 uW | transistors | adc_dc |
| Code shift between 2 MS/s and 250 kS/s, 4 inputs | at most 1 LSB | | | 0 | transistors | adc_speed |
| Comparator offset sigma, 40 samples | at most 3 mV | 1.383 mV | 1.378 mV | **1.392 mV** | schematic | comp_offset |
| Comparator offset shift over 0.45 to 0.55 V common mode, worst sample | at most 0.44 mV (plan) | **0.156 mV** | 0.141 mV | 0.141 mV | schematic | comp_offset |
| Bottom plate or reservoir beyond a rail | at most 0.1 V (plan) | 0.0999 V | **0.1397 V (unmet)** | 0.0889 V | transistors | adc_dc |
| Reservoir shortfall after refilling, as step error | at most 0.25 LSB (plan) | 0.167 | **0.239** | 0.118 | transistors | adc_dc |
| Bottom-plate load, 256-unit bit | at most 28 fF (plan) | 31.27 fF (unmet) | 31.31 fF (unmet) | **31.52 fF (unmet)** | transistors | adc_dc |
| Bottom-plate load, 128-unit bit | at most 14 fF (plan) | 19.23 fF (unmet) | 19.25 fF (unmet) | **19.36 fF (unmet)** | transistors | adc_dc |
| Measured C_T | | 1327.2 fF | 1428.0 fF | 1228.2 fF | extracted array | adc_dc |
| Full scale, differential | | +/-0.910 V | +/-0.916 V | +/-0.902 V | extracted array | adc_dc |

Rows marked plan hold budgets of the plan in the project's own rows; the
others hold the specification's limits, the comparator offset at slow_cold
and fast_hot by a row of the project's own with the same limit, and the
interface power is reported. adc_dc's codes at tt are 193 316 446 568 697
825 73 950 for the closed-form codes 194 317 445 568 696 824 76 947, and
the model's 193 317 446 567 696 825 74 949. The tone record has no code at
0 or 1023.

The logic rows of the same run are these. The logic bench and the reset
test have no transistor corner; the flow times the routed sar_ctrl at the
kit's slow and fast Liberty corners with a 5% derate and reports power at
the typical one, with every net toggling at 0.1 of the clock.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Failed checks of the self-checking bench, Verilator and Icarus | 0 | 0 | logic |
| Outputs unknown after reset, Icarus | 0 | 0 | logic |
| Worst setup slack, slow and fast corners | at least 0 ns | 3.987 ns (slow) | flow |
| Worst hold slack, slow and fast corners | at least 0 ns | 0.128 ns (fast) | flow |
| Routing DRC, antenna, slew, capacitance and fanout violations | 0 | 0 | flow |
| Logic power at 32 MHz, reported | | 134.8 uW | flow |
| Cells and cell area after synthesis | | 204 cells, 4,130 um2 | flow |

The block rows of signoff/blocks.toml, from the same run, are these.

| Figure | Budget | Worst | At | Bench |
|---|---|---|---|---|
| Bootstrap worst terminal pair, full-scale input | at most 1.32 V | 1.362 V (unmet) | fast_hot; 1.359 V at ff_wcs | boot_stress |
| Bootstrap hold leakage | at most 0.12 nA | 0.076 nA | fast_hot | boot_leak |
| Bootstrap tracking error after a full-scale step | at most 0.175 mV | 0.00007 mV | slow_cold | boot_settle |
| Comparator decision, 0.25 LSB, over the common-mode list | at most 10 ns | 3.83 ns | slow_cold | comp_speed |
| Comparator firings a clock, fast and slow sequence | exactly 1 | 1 | every corner | comp_speed |
| Comparator output edges near the sampling edge | 0 | 0 | every corner | comp_speed |
| Comparator energy a decision | at most 0.5 pJ | 0.312 pJ | tt | comp_speed |
| Comparator noise (.noise estimate) | at most 0.5 mV rms | 0.187 mV rms | fast_hot | comp_noise |
| Unit capacitor sigma/mean, 40 samples | at most 0.87 % | 0.741 % | slow_cold | cap_match |
| 256-unit capacitor sigma/mean, 40 samples (stretch) | at most 0.054 % | 0.049 % | slow_cold | cap_match |
| DAC step settled 12 ns after the step | at most 0.25 LSB | 0.124 LSB | slow_cold | slice_slow |
| Break-before-make gap | at least 0 ns | 0.130 ns | fast_hot | slice_switch |
| Reservoir droop over a slow conversion | at most 0.05 LSB | 0.045 LSB | fast_hot; 0.043 LSB at ff_low_hot | slice_slow |
| Plate recovery after the comparator's kick | at most 0.25 LSB | 0.024 LSB | slow_cold | slice_fast |
| Slice worst terminal pair, comparator firing | at most 1.32 V | 1.474 V (unmet) | fast_hot; 1.473 V at ff_wcs | slice_fast |
| Slice's own share of the 256-unit plate load (stretch) | at most 10 fF | 5.23 fF | fast_hot | slice_load |
| Major-carry error of the extracted weights | within 0.25 LSB | -0.16 LSB | fast_hot | array_ac |
| Array area, DAC, dummy ring and reservoirs | at most 55,200 um2 | 52,985 um2 | | cap_array layout |

ff_low_hot (MOS ff, 1.08 V, 85 C, passives bcs) and ff_wcs (MOS ff,
1.32 V, 85 C, passives wcs) are crossings of the ranges kept as corners of
the rows that bind there; doc/corners.rst gives every block bench at the
crossings. cap_array.toml ends in SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck, an LVS match, the extraction, the area and carry rows,
and its planted fault caught. blocks.toml ends in SIGNOFF OPEN: what failed
stands in signoff/pending, which CI prints. dalreso.toml ends in SIGNOFF OPEN as well, with both planted faults caught: the quartered reservoir gave DNL at 2 MS/s of 4.69 to 5.20 LSB in its nine runs, and the early end of a phase failed the logic bench. doc/datasheet.rst gives the
converter as a datasheet, with the plots below.

![cap_array](doc/cap_array.png)

The layout plot is drawn by `make layout-png` from the GDS that
layout/cap_array.tcl writes (`make layout`); the datasheet plots by
`make plots` from the output of a run of signoff/dalreso.toml.

## 3. Use

Two commands set the converter up. The first builds the logic and runs the
whole converter at the typical corner, printing its codes, the closed-form
codes, the code error, the analog power and the measured capacitances. The
second runs every test and the sign-off as CI does.

```
make typical
.ci/run
```

The sign-off is the `signoff` command, a tool that the project needs and
does not contain. It judges every row of the configurations in signoff/ at
the corners the rows name. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands in signoff/pending. ngspice,
Icarus Verilog, Verilator, Yosys, OpenROAD with the kit's flow scripts,
Magic, netgen, KLayout, make and the IHP SG13G2 kit under $PDK_ROOT are
needed as well. .ci/run installs pytest and numpy from PyPI, and
`make plots` installs matplotlib.

Other make targets are `array` (writes the reservoir sizes and the unit
instances into cap_array and the size table of the layout script),
`layout`, `layout-png`, `model` (the model bench in Verilator and Icarus),
`logic` (the logic bench and reset test), `flow` (the OpenROAD flow of
sar_ctrl), `plots`, `test` (pytest) and `signoff`.
`python3 bench/crossings.py BENCH...` runs block benches at the crossings
outside CI (doc/corners.rst).

## 4. Sizing

The unit capacitor is one 1.15 um square cap_cmim. On the extracted array
C_8/256 is 2.324 fF at tt, TopMetal1 coupling included. Each reservoir
ratio beta_k is sized bit by bit in the closed form with each bit's
bottom-plate load C_B,k (dalreso/closed_form.py), and `make array` writes
the sizes. Bit 8 has the gain G = 0.985, and every other bit the gain that
brings its step in the transistors to bit 8's, from the share by which the
steps run at tt found each step short of the form (SHORTFALL in the
Makefile, doc/failures.rst 6.7). The sizing takes the drawn array as the
block runs of adc_dc measure it at tt: 89 C_u of top-plate parasitic beside
the 512 units of a side, and the loads of the Makefile. The parasitic was
89 C_u with the 80 um comparator pair; with the 30 um pair it is 59 C_u,
which moves no bit's gain against bit 8 by more than 0.0006 in the per-bit
form (doc/failures.rst 2.9), so the array was not resized. The loads measured now are 0.1 to 0.6 fF higher, since the
crossbar PMOS were lengthened (doc/failures.rst 4.10), which moves no
bit's step by more than 0.006 LSB in the per-bit form.

The full scale is +/-G (512 C_u/C_T)(VRP - VRN) with the corner's measured
C_T and unit: +/-0.910 V at tt, +/-0.916 V at slow_cold and +/-0.902 V at
fast_hot. With the measured C_B,k the printed closed form stays within
1 LSB of the per-bit form at the adc_dc inputs at every corner
(tests/test_forms.py on the capacitances that adc_dc printed in the CI
run).

## 5. Benches and CPU time

Each ngspice runs on one thread in a folder of its own. adc_dc, adc_speed
and adc_sine run their records as segments side by side, each from
power-up with one discarded conversion: adc_dc in three segments,
adc_speed in one fast segment and four slow ones, adc_sine in eight
segments of four counted conversions with the tone's phase carried. They
simulate at reltol 1e-4 with xtrtol=3 (bench/converter.inc), which gave the
same eight adc_dc codes at tt as trtol 1; a segment that stops with too
small a timestep runs again at trtol 1 (doc/failures.rst 1.9).

The model bench runs its block runs side by side as well: the three
capacitance runs, comp_offset at its seed, boot_leak, slice_slow, comp_noise
and the two steps runs of the assembled macro, one for each direction of
the bits, each a warm-up conversion and a measured one, which take about
three minutes at trtol 3. It then runs the model: the tone in Verilator and in
Icarus and a ramp at each speed.

The times below are from the CI run, on 8 cores. The whole .ci/run took
81.8 minutes of wall time and 407 minutes of user CPU time as the
shell's `time` counts it. CPU time is what the command benches print (all
their ngspice and model runs); a deck bench is one ngspice run, whose CPU
time is close to its wall time, which the table gives. Wall times are from
the first and last file that each run wrote.

| Bench | Kind | Corner | Wall time | CPU time |
|---|---|---|---|---|
| adc_dc | command: 3 capacitance runs, 3 segments, model block runs and model | tt, slow_cold, fast_hot | 700, 695, 679 s | 1769, 1789, 1757 s |
| adc_speed | command: 3 capacitance runs, 5 segments | fast_hot | 1009 s | 2893 s |
| adc_sine | command: 3 capacitance runs, 8 segments | tt | 998 s | 4477 s |
| model | command: 3 capacitance runs, 6 block runs, 4 model runs; 3 seeds a corner | tt, slow_cold, fast_hot | 230 to 506 s a seed | 498 to 823 s a seed |
| logic | command: bench and reset test in Verilator and Icarus | none | 9 s | 12 s |
| flow | command: OpenROAD flow of sar_ctrl and its reports | none | 153 s | 99 s |
| comp_offset | deck, 40 samples a corner | tt, slow_cold, fast_hot | 11 to 28 s a sample | |
| comp_speed | deck | tt, slow_cold, fast_hot | 55 to 57 s | |
| boot_stress | deck | each of four corners | 27 to 53 s | |
| boot_leak, boot_settle, comp_noise | decks | their corners | 28 s; 11 s; 2 s | |
| slice_fast, slice_slow | decks | their corners | 35 to 71 s; 31 to 39 s | |
| slice_switch, slice_load | decks | three corners | 8 to 10 s; 4 to 5 s | |
| cap_match | deck, 40 samples a corner | three corners | under 1 s a sample | |
| cap_array extraction, DRC, LVS and array_ac | signoff | | 54 s for the configuration | |

The configurations run side by side: dalreso with three runs at a time,
blocks with two and cap_array with one (Makefile). The converter runs took
more CPU than in the CI run on the 80 um comparator pair (adc_sine, which
has no block runs, 4477 s against 3773 s; why is not shown, and some
of it may be the machine's heavier load while the model benches run up to seven
ngspice each), and adc_sine and adc_speed passed the 15-minute aim. The
planted reservoir fault runs the model bench at every corner and seed of
dnl_fast, nine runs one after another, which took 33 minutes. Both
stand in signoff/pending as ci_run_wall. Magic extracted the bare unit
array (both sides' DAC units and the dummy ring, every piece labelled, no
wiring; `CAP_ARRAY_BARE=1` in layout/cap_array.tcl) in about 1 s, against
the plan's 8 minutes.

## 6. Open items

signoff/pending lists every row still open, with its best figure: the
bottom plates below ground at slow_cold (plate_rails, 0.1397 V, at the
start of the first counted conversion, after the conversion that follows
power-up), the bottom-plate load of the two largest bits, the terminal
stress of the bootstrap switch and of the slice at fast_hot and ff_wcs,
and the wall time of CI and of its two longest runs. code_error meets its
limit at tt with no margin (3 LSB of 3). The model's codes lie up to one
LSB nearer mid-scale than the transistors' (model_agreement 0.625 LSB at
tt, 0.750 at fast_hot), as a model gain a few tenths of a percent low would
give; its source is not found yet. The comparator benches at the crossings
of doc/corners.rst were run with the 80 um pair and not again.

## 7. Documents

doc/design_review.rst holds the review of the plan and what covers each
finding. doc/failures.rst holds each design failure met, with its cause and
fix. doc/corners.rst holds the block benches at the crossings of the
ranges. doc/datasheet.rst is the converter's datasheet.
