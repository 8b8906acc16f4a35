# hopewell-afe

hopewell-afe is a two-mode biopotential acquisition channel for a wearable patch chip on SKY130.
A capacitively coupled LNA with a gain of 100 feeds a unity-gain driver and a 10-bit SAR ADC,
from one 1.6 to 2.0 V rail that the conversion logic shares, over 0 to 70 C. The MODE pin
selects ECG (0.7 to 250 Hz at 1 kS/s) or EMG (up to 2 kHz at 8 kS/s). The conversion clock and
the ADC reference come from outside.

```
 INP --C1--+--[ lna_ota ]--+-- OUT --[ adc_driver ]-- ADC_IN --[ cdac ]-- TOP --[ comparator ]-- COMP
 INN --C1--+  C2 || pseudo-R +  C_L(MODE)                          |                 |
                                                      B[9:0], SAMPLE_*  <--[ sar_ctrl ]<-- CLK, RST_N
 VREF --[ bias_ref ]-- VCM, VLNA, IB_LNA, IB_DRV                            D[9:0], VALID
```

One capacitive-feedback LNA serves both modes. MODE switches its load capacitor (10 pF in EMG,
22 pF in ECG, the extra 12 pF parked at VLNA in EMG so a mode change moves little charge) and
its bias (three more mirror legs in EMG), and its feedback resistance is two stacks of eight
diode-connected pfet_01v8 with their wells tied to their own nodes.

## Results

The figures come from the clean-clone CI of commit 38adcde on 2026-12-25, run on six of the
eight cores of this machine (`taskset -c 2-7` around `.ci/run`, with an empty HOME and ../shared
beside the clone). It ran `signoff run` on signoff/lna.toml (SIGNOFF PASS), signoff/adc.toml
(SIGNOFF PASS) and signoff/hopewell.toml, where 33 of 36 rows were met; the three missed rows are
now listed in signoff/pending. The next commit, fa691de, adds only those pending rows and a
failure note; its clean-clone CI on all eight cores gave the same value in every row, SIGNOFF
PASS for signoff/lna.toml and signoff/adc.toml and SIGNOFF OPEN for signoff/hopewell.toml with
only the pending rows open, and its times are given below. The LNA, the cdac
and the comparator are simulated from their drawn layouts, extracted with capacitance only; the
driver and the reference are schematics, and the channel keeps its wire estimates between
blocks. The worst corner is the one nearest the limit. doc/datasheet.md and
doc/datasheet_rows.md give the minimum, typical and maximum of every row.

| row | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| gain_ecg | 39.5 to 40.5 dB | 39.94 dB | 39.94 dB (ss_cold) | extracted LNA |
| gain_emg | 39.5 to 40.5 dB | 39.96 dB | 39.96 dB (tt) | extracted LNA |
| band_high_ecg | at least 250 Hz | 397 Hz | 317 Hz (ss_cold) | extracted LNA |
| band_high_emg | at least 2000 Hz | 2925 Hz | 2315 Hz (ss_cold) | extracted LNA |
| band_low_ecg | at most 0.7 Hz | 0.0015 Hz | 0.172 Hz (ff_hot) | extracted LNA |
| band_low_emg | at most 0.7 Hz | 0.0015 Hz | 0.172 Hz (ff_hot) | extracted LNA |
| noise_ecg (stretch 4) | at most 6 uVrms | 2.92 uVrms | 3.45 uVrms (ff_hot) | extracted LNA, junction shares calculated |
| supply_rejection (stretch 60) | at least 46 dB | 78.6 dB | 77.8 dB (ss_cold) | extracted LNA, driver schematic |
| lna_cmrr (own) | at least 80 dB | 87.5 dB | 86.1 dB (ff_hot) | extracted LNA, driver schematic |
| lna_cmrr_mismatch (own), 8 samples at tt | at least 80 dB | 85.5 to 88.2 dB | | extracted LNA, driver schematic |
| lna_stability | at least 60 deg | 89.85 deg | 89.80 deg (ff_hot) | extracted LNA |
| settle_stability (own) | at least 60 deg | 79.0 deg | 77.7 deg (ff_hot) | extracted LNA |
| settle_time (own) | at most 5 ms | 1.21 ms | 1.22 ms (ff_hot) | extracted LNA |
| settle_release_offset (own) | at most 5 mV | 0.77 mV | 0.95 mV (ff_hot) | extracted LNA |
| lna_out_coupling (own) | at most 1.5 fF | 0.33 fF | 0.33 fF | extracted LNA |
| lna_gain_emg (signoff/lna.toml) | 39.5 to 40.5 dB | 39.96 dB | 39.96 dB (tt) | extracted LNA |
| adc_linearity, 16 kHz and 128 kHz | at most 2 LSB | 1.07 LSB | 1.53 LSB (ss_cold, 128 kHz) | extracted cdac and comparator |
| adc_linearity_drawn (signoff/adc.toml) | at most 2 LSB | 1.07 LSB | tt only | extracted cdac and comparator |
| adc_linearity_margin (own) | at most 1.5 LSB | 1.07 LSB | 1.53 LSB (ss_cold), not met, pending | extracted cdac and comparator |
| adc_linearity_emg, 128 kHz (own) | at most 1.5 LSB | 1.07 LSB | 1.53 LSB (ss_cold), not met, pending | extracted cdac and comparator |
| adc_linearity_mismatch, 8 samples at tt | at most 2 LSB | 0.67 to 1.07 LSB | | extracted cdac and comparator |
| adc_first_conversion (own) | at most 1 LSB | 0 LSB | 2 LSB (ss_cold), not met, pending | extracted cdac and comparator |
| adc_offset | reported | -4 LSB | -5.5 LSB (ff_hot) | extracted cdac and comparator |
| adc_gain_error | reported | -19.6 LSB | -19.6 LSB (tt, ss_cold) | extracted cdac and comparator |
| cdac_carry (own) | at most 0.25 LSB | 0.023 LSB | 0.028 LSB (ff_hot) | extracted cdac, no capm fringe rules |
| comparator_offset_drawn (own) | at most 1 mV | 0.47 mV | 0.92 mV (ff_hot) | extracted comparator |
| comparator_noise (own) | at most 0.3 mV | 0.128 mV | 0.200 mV (ff_hot) | extracted comparator, estimate from .noise |
| driver_stability | at least 60 deg | 75.7 deg | 74.1 deg (ff_hot) | schematic |
| reference_startup | at most 500 us | 204 us | 206 us (ss_cold) | schematic |
| channel_gain | 39.5 to 40.5 dB | 39.73 dB | tt only | extracted LNA, cdac and comparator |
| channel_tone | at least 40 dB | 50.8 dB | 46.1 dB (ss_cold) | extracted LNA, cdac and comparator |
| power_emg | at most 18 uW | 11.77 uW | tt only | extracted LNA, cdac and comparator, controller from OpenSTA |
| sndr_model, 4 samples at 4 corners | at least 54 dB | 58.9 to 59.1 dB | 57.7 dB (ff_hot, sample 4) | model |
| model_static (own), 4 samples at 4 corners | at most 0.25 LSB rms | 0.13 to 0.16 LSB rms | 0.19 LSB rms (ff_hot, sample 3) | model |
| model_gain | 39.5 to 40.5 dB | 39.73 dB | tt only | model |
| model_gain_error_db (goal) | at most 0.5 dB | 0.003 dB | tt only | model against channel_gain |
| logic_bench, logic_reset | 0 | 0 failures in 3669 checks, 0 unknown outputs | | model and RTL in Icarus |
| flow_violations | 0 | 0 | | routed sar_ctrl |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 1950 ns, 0.122 ns | slow and fast with 5% derate | routed sar_ctrl |

At tt (sample 1) the model's SNDR budget reads 0.29 LSB rms of quantisation, 0.14 of static
error, 0.14 of comparator noise (the estimate) and 0.03 of kT/C, 0.35 LSB rms in all, so
quantisation and comparator noise set it. The model's block runs take the cdac's shares and the
comparator's trip point from the extracted cells.

signoff/lna.toml passes DRC in both decks and LVS on the drawn core (0.298 mm2, 228 transistors),
and the planted missing C2 unit fails LVS as it must. signoff/adc.toml passes DRC and LVS on the
cdac (0.0476 mm2) and the comparator (1005 um2), and the planted unit of bit 9 on the bit 8 line
fails LVS. The channel tone reads 145.3 mV at the driver input for a 1.5 mV electrode tone.

The drawn converter's layout adds little: the worst carry error is 0.028 LSB, every bit line
couples to TOP by 437 to 439 aF a unit at tt (the plate overlap, so in proportion to its weight)
and to TOP_REF by none, and the comparator's offset without mismatch is 0.39 to 0.92 mV over the
corners, where its schematic gives 0.01 to 0.31 mV (model_comparator). At ss_cold and 128 kHz
the converter misses its own 1.5 LSB margin by 0.03 LSB and its first conversion by one code
(failure note "Static error at ss_cold and 128 kHz on the extracted converter").

### Power, EMG

The channel bench prints the VDD and VREF power of the transistors, averaged over its 20 judged
conversions, and the controller's from OpenSTA with the tt library on the routed netlist with its
SPEF and the activity of the same run. The middle column gives the largest fixed currents, read
from the netlists.

| share | fixed current in the netlists | tt, clean-clone CI of 38adcde |
|---|---|---|
| VDD: LNA, driver, reference core, comparator and DAC drivers | driver 1.6 uA (1.5 uA tail and its 0.1 uA mirror leg), 2.9 uW at 1.8 V | 8.79 uW |
| VREF: divider and the array's switching | divider 0.6 Mohm, 2 uA, 2.4 uW at 1.2 V | 2.48 uW |
| sar_ctrl | none; OpenSTA on the routed netlist | 0.50 uW |
| total | | 11.77 uW (limit 18 uW, judged at tt) |

The same run reads 8.88 uW at ss_cold, 11.71 uW at ss_hot and 19.02 uW at ff_hot (2.0 V, 70 C),
where the controller alone takes 3.33 uW and VDD 12.97 uW; only tt is judged, and
doc/datasheet_rows.md gives each corner's shares. The driver's tail settles the array after a
0.9 V step at ss_cold, and the divider's 0.6 Mohm keeps VCM's source near 0.18 Mohm there, so
neither is cut for power without its row.

f_L moves by under 1 percent when gmin is lowered a further decade (doc/gmin_sweep.txt from
`make gmin`, on the schematic LNA). At 0 C the LNA decks cannot solve their operating point at
that gmin, so the ss_cold runs use 1e-12 S, which only adds conductance across the stacks. The
ss_cold f_L of 0.079 Hz is therefore an upper bound (doc/failures/lna-operating-point-gmin.rst).

### CI time

The clean-clone CI of fa691de took 69.3 minutes of wall time and 488 CPU-minutes (user and
system) on the eight cores of this machine, against a budget of 160, and ended with rc 0:
SIGNOFF PASS for signoff/lna.toml and signoff/adc.toml, SIGNOFF OPEN for signoff/hopewell.toml
with only the pending rows open, and every value in values.csv as in the run of 38adcde. From
the run folders' file times: adc_dc 297 CPU-minutes for its twelve runs of 656 cycles (1487 s a
run, 2.27 s a cycle), the channel 124 for its four corners of 353 cycles (1858 s a corner, 5.3 s
a cycle), signoff/adc.toml's own adc_dc 25, the model 17, lna_settle 11, lna_cmrr 7, lna_ac 4,
the flow 4, lna_stb 4, signoff/lna.toml 3 and psrr 3. On the schematics (CI of 85f6336) a cycle
cost 1.45 s in adc_dc and 3.9 s in the channel. Short runs of the adc_dc deck put part of the
rise on the extracted cdac's parasitic capacitors (failure note "Channel bench run time",
section "The extracted converter").

The two-core time was not measured for this commit. A two-core CI of 38adcde
(`taskset -c 0,1`), run beside the six-core one, was stopped after 56 minutes, in which its
first two channel corners had taken about 48 minutes each. On the schematics the CI of 85f6336
took 95.1 minutes on two cores. Both halves of the budget stand in signoff/pending.

## Blocks

| cell | file | layout | ports |
|---|---|---|---|
| bias_ref | cells/bias_ref.spice | | VDD VSS VREF VCM VLNA IB_LNA IB_DRV |
| lna | cells/lna.spice (lna_ota.spice, lna_pseudores.spice) | layout/lna.tcl | VDD VSS INP INN OUT VLNA IB MODE SETTLE |
| adc_driver | cells/adc_driver.spice | | VDD VSS IN OUT IB |
| cdac | cells/cdac.spice | layout/cdac.tcl | VDD VSS VREF VCM IN TOP TOP_REF SAMPLE_TOP SAMPLE_IN B9 .. B0 |
| comparator | cells/comparator.spice | layout/comparator.tcl | VDD VSS INP INN CLK OUTP OUTN |
| sar_ctrl | rtl/sar_ctrl.sv | flow/ (OpenROAD) | CLK RST_N COMP SAMPLE_TOP SAMPLE_IN B[9:0] D[9:0] VALID |
| hopewell_channel | cells/hopewell_channel.spice | | the blocks wired together, for the channel bench (VDD VSS VREF INP INN MODE SETTLE CLK ...) |

MODE is 0 for ECG and 1 for EMG. The ADC's transfer is D VREF = 1.2 VIN - 0.1 VREF, so its full
scale is 0.1 to 1.1 V at the driver input with code 512 at VCM = 0.6 V. The controller runs a
16-cycle frame (sampling in cycles 0 to 3, bits 9 to 0 in cycles 4 to 13, VALID in cycle 14),
with every output moving on the falling edge of CLK. It is co-simulated in ngspice through
d_cosim and Icarus (rtl/sar_ctrl_cosim.sv).

SETTLE is active high and comes from the host, which asserts it for 1 ms after power-up, after
electrode contact and after a MODE change. It closes a T of switches across each pseudo-resistor
stack and runs the OTA with the ECG bias and load. When it falls, the bias returns to MODE at
once and the switches open about 1.7 ms later (1.4 ms at ff_hot, 2.0 ms at ss_cold), on an
edge of about 0.2 ms so that the loop takes up their charge. The devices that hold each tee at
VLNA, and C_L's park switches, follow on settle_hold, an inverter that trips only once the
series switches are off, so no tee joins OUT to VLNA during the release.

The comparator compares the top plate TOP with TOP_REF, a copy of the top plate and its switch
sampled from VCM on the same edge, so VCM's value at the end of sampling cancels. Its input pair is
8/1 um with about 75 fF on each drain, which holds its noise estimate under 0.3 mV rms at every
corner.

The LNA core is drawn by one Magic script, layout/lna.tcl, which places the kit's device
generators on fixed tracks: the input pair as a common-centroid array with dummies, C1 and C2 as
one array of the same unit inside a dummy ring, C_L in its own array behind grounded dummies.
The C1 and C2 array's east half is the mirror image of its west half with the two sides
swapped, so the two input nodes carry the same parasitics (failure note "Common-mode rejection
of the extracted LNA"), and lna_cmrr holds them to it.
`make layout` writes build/layout/lna.gds, and `make plots` draws doc/lna_layout.png from it with
layout/plot.py. signoff/lna.toml runs DRC, LVS and the capacitance extraction, and every LNA
row of signoff/hopewell.toml runs on the extracted netlist.

![LNA core](doc/lna_layout.png)

The converter core is drawn by layout/cdac.tcl and layout/comparator.tcl in the same manner,
with the primitives both share with layout/lna.tcl in layout/draw.tcl. The cdac holds two arrays
of 30 by 41 units of 1.4 um, each inside a ring of grounded dummies: the signal array on TOP
(1228 units, two positions left empty) and its mirror image, the reference array on TOP_REF.
Bits 9 to 4 and both range capacitors are placed as point images through the array's centre, so
each group's centroid is the centre, and bits 3 to 0 and the dummy sit beside it. Each bit line
runs on metal 1 under a grounded metal 2 strip and rises into its own plates only, so it sees TOP
in proportion to its weight; a grounded metal 4 line between each unit's bottom-plate stub and
the next column's top strap keeps the east column like the others (failure note "Carry error of
bit 9 from the array's east edge"). The twelve bottom-plate switches stand in one row under the
bit buses, with the phase logic at its east end, and the top switch and its copy side by side
on the axis between the arrays. The comparator's input pair is a common-centroid quad with
dummies, and its capacitors, latch and inputs are mirrored about the pair's axis.
signoff/adc.toml runs DRC and LVS on both cells and judges the specification's linearity row on
their extracted netlists at tt, and every converter row of signoff/hopewell.toml runs on the
same extracted netlists.

![cdac](doc/cdac_layout.png)

![comparator](doc/comparator_layout.png)

Sizes come from gm/ID tables swept from the kit's models (`make gmid`, which writes
sizing/tables/ from sizing/gmid_sweep.sp through sizing/gmid_table.py).

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
$FLOW_HOME, OpenSTA, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. A run in which only rows listed in
signoff/pending fail ends in SIGNOFF OPEN. The list now holds the CI budget, which no
configuration checks, and three rows of signoff/hopewell.toml, so signoff/lna.toml and
signoff/adc.toml end in SIGNOFF PASS and signoff/hopewell.toml in SIGNOFF OPEN.

Two commands do all the set-up they need:

```
make tone     # the channel tone at typical (24 minutes with other runs beside it): amplitude, gain and SNDR
make test     # unit tests of the measurement code
```

Other targets: `make signoff` (the whole sign-off, as CI runs it), `make sim-BENCH CORNER=...`
(one bench at one corner), `make layout` and `make plots` (the drawn cells and their pictures),
`make flow` (sar_ctrl through the stock OpenROAD flow into build/flow), `make logic` (the logic
bench), `make datasheet-plots RUN="..."` (the datasheet's curves from build/signoff),
`make crossings` (the short benches at the crossing corners, outside CI, doc/crossings.rst),
`make gmin` (f_L with gmin moved a further decade at the hot corners), `make gmid`, `make rtl`
and `make pending`.

## Benches

Every bench but model, logic and flow is a plain ngspice deck in benches/ that signoff runs at
tt, ss_cold, ss_hot and ff_hot. The corners are 1.8 V and 27 C, 1.6 V and 0 C, 1.6 V and 70 C, and 2.0 V and 70 C, with
resistors and capacitors high at ss and low at ff. VREF is 1.2 V at every corner.

| bench | what it does |
|---|---|
| lna_ac | both modes through the electrode model (51 kohm and 47 nF, 300 mV offset) into the driver; gain at 20 Hz, f_H, f_L, OUT's DC level, and on the extracted LNA the coupling from OUT to the inverting input |
| lna_cmrr | 50 Hz on both electrodes (51 kohm and 47 nF each, 300 mV offset on INP) against the differential gain of the same chain, at the driver output in both modes, from an operating point at gmin 1e-12 S, which reads 0 to 0.7 dB below 1e-20 S; on the extracted LNA each input node's capacitance to VSS and to the opposite input |
| lna_noise | ECG, .noise integrated from 0.7 to 250 Hz with shares of pair, sinks, mirror and pseudo-resistors, plus the junction noise of the pseudo-resistors and of the inner settle switches, calculated from their conductance |
| lna_stb | loop phase margin of each mode into the driver and C_L (Tian probe), and with SETTLE high, from operating points at gmin 1e-12 S, where the margins are those at 1e-20 S within 0.02 deg |
| lna_settle | 300 mV electrode step with a 1 ms SETTLE pulse in both modes: time until OUT is back within 10 mV of its rest level for good, offset 0.1 ms after the switches open, OUT's level at 25 ms, and OUT at 25 ms in EMG without the pulse |
| psrr | 100 Hz on VDD to the driver output, over the LNA gain, both modes, from an operating point at gmin 1e-12 S, within 0.05 dB of 1e-20 S |
| driver_stb | unity-gain phase margin into the sampling array and into the hold capacitor |
| ref_startup | reference current settling after VDD rises from 0 V, fast and slow ramps |
| adc_dc | sixteen levels at the driver input in alternating order at 16 kHz and 128 kHz CLK; endpoint-fit deviation, offset, gain error, driver offset, and the first conversion after each step of 0.5 V or more at 128 kHz against the settled code of the same level; smaller steps change during a conversion and the next frame is judged, 656 clock cycles in all |
| channel | 1.5 mV tone at 400 Hz from the electrode model in EMG, 20 conversions (one tone period at 8 kS/s) after two settling frames, sine fit of the codes, power |
| comparator_noise | the comparator's input-referred noise, an estimate from .noise at its integrating operating point referred over the integration time, which a transient of the same deck measures |
| model_cdac | each plate's share of v(top) - v(top_ref) (.ac), the carry errors of bits 9 to 5 in LSB, and each bit line's extracted coupling to TOP and TOP_REF |
| model_comparator | the comparator's trip point by successive approximation over single decisions; without mismatch, on the extracted cell, the offset that the layout leaves |
| model | block runs at the corner and sample (LNA .ac and .noise in EMG, driver .dc, comparator offset and noise estimate, each DAC capacitor's share of the top plate), then the model in Icarus: SNDR of a -1 dBFS 99.6 Hz tone at the driver input (4096 codes at 8 kS/s) with the budget's lines, and the gain of the channel bench's electrode tone |
| logic | command, no corners: the self-checking testbench of sar_ctrl around the model's converter at both clock rates, and the reset test that counts X and Z at every output |
| flow | command, no corners: the stock OpenROAD flow on sar_ctrl (sky130_fd_sc_hd), routing, antenna, KLayout and electrical violations, and setup and hold slack at the slow and fast corners with a 5% derate |
| lna_gmin | f_L at gmin 1e-20 and 1e-21 S (run by `make gmin`, holds no row) |

The sine fit, endpoint fit, spectrum and power sum are in measure/, with tests in tests/. The
channel's power is the transistors' VDD and VREF power averaged over the 20 judged conversions,
plus the controller's power from OpenSTA on the routed netlist with its SPEF (`make flow`, which
.ci/run runs before sign-off) with the activity that the co-simulated controller dumped in the
same run. The controller's share is an estimate and is printed on its own.

## Model

The real-number model in model/ is timed SystemVerilog that runs in Icarus around the real
rtl/sar_ctrl.sv. Each block is written as its equation, with values that the model bench
measures at the same corner and mismatch sample:

| file | block | values from |
|---|---|---|
| model/electrode_source.sv | differential tone on the 300 mV electrode offset | the channel bench's stimulus |
| model/lna_model.sv | midband gain, first-order f_L and f_H, white input noise of the measured power | benches/model_lna.sp (.ac and .noise, EMG, extracted LNA) |
| model/driver_model.sv | static transfer, with one draw of the sampling array's kT/C at each input step | benches/model_driver.sp (.dc, 0.08 to 1.12 V) |
| model/cdac_model.sv | bottom-plate sampling and charge redistribution, each capacitor's own value | benches/model_cdac.sp (each plate's share of the top plate, .ac) |
| model/comparator_model.sv | decision at each rising CLK edge with offset and seeded Gaussian noise | benches/model_comparator.sp (trip point) and benches/comparator_noise.sp |
| model/adc_model.sv | sar_ctrl with the array and comparator, and the ideal quantiser | |

Noise comes from $dist_normal with seeds derived from the sample's seed. The model bench prints
the SNDR budget for the -1 dBFS tone in LSB rms: quantisation (the ideal quantiser on the same
tone), static error (a run with both noise sources off), comparator noise and the rest (kT/C of
the array), each from its measured value, and the total from the full run.

The converter model's ports:

| port | direction | type | function |
|---|---|---|---|
| CLK | in | logic | conversion clock |
| RST_N | in | logic | asynchronous reset, active low |
| VIN | in | real | analog input in volts, sampled at the fall of SAMPLE_TOP |
| D[9:0] | out | logic | code, registered with VALID |
| VALID | out | logic | high for one cycle a frame |
| SAMPLE_IN | out | logic | input tracking phase |

## Design notes

- doc/design_review.rst holds the review findings and what covers each.
- doc/failures/ holds a short note for each design failure met, with its cause and fix.
- signoff/pending lists every row, cell and fault that is not met or not built yet.
