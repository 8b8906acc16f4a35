# hopewell-afe datasheet

hopewell-afe is one biopotential acquisition channel for SKY130. Two electrodes drive a
capacitively coupled LNA with a gain of 100, a unity-gain driver buffers its output into a 10-bit
SAR ADC with a bottom-plate-sampled capacitor DAC and a StrongARM comparator, and a
beta-multiplier reference biases the analog blocks. The conversion logic (sar_ctrl) runs from the
same supply. MODE selects ECG (0.7 to 250 Hz at 1 kS/s) or EMG (up to 2 kHz at 8 kS/s). The LNA
core, the capacitor DAC and the comparator are drawn, and their figures come from the extracted
layouts (capacitance only); the driver and the reference are schematics, and the wires between
blocks in the channel carry estimated loads.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.6 to 2.0 V, shared with the conversion logic |
| VSS | supply | ground |
| VREF | input | ADC reference, 1.2 V from the host |
| INP, INN | input | electrodes, AC coupled by the LNA's input capacitors, up to 300 mV of electrode offset |
| MODE | input | 0 for ECG, 1 for EMG |
| SETTLE | input | active high; held for 1 ms after power-up, electrode contact or a MODE change |
| CLK | input | conversion clock, 16 times the sample rate (16 kHz in ECG, 128 kHz in EMG) |
| RST_N | input | asynchronous reset of sar_ctrl, active low |
| D[9:0] | output | conversion result, registered with VALID |
| VALID | output | high for one CLK cycle in every 16-cycle frame |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.6 to 2.0 V, 1.8 V typical |
| temperature | 0 to 70 C |
| VREF | 1.2 V |
| LNA output rest level | VLNA = 2 VREF/3, about 0.8 V |
| ADC full scale | 0.1 to 1.1 V at the driver input, code 512 at 0.6 V, 1 LSB = 0.977 mV |
| transfer | D = ceil(1228 VIN/VREF - 102) - 1, clipped to 0 and 1023 |

The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, resistors and capacitors high), ss_hot
(1.6 V, 70 C, high) and ff_hot (2.0 V, 70 C, low). The mismatch runs use fixed seeds.

## Operation

A frame is 16 CLK cycles. SAMPLE_IN tracks the driver output on every bottom plate in cycles 0 to
3 and SAMPLE_TOP releases the top plate one cycle earlier, so the sample is taken at the fall of
SAMPLE_TOP. Bits 9 to 0 are decided in cycles 4 to 13 while CLK is high, and D is registered with
VALID in cycle 14. Every controller output moves on the falling edge of CLK. The comparator
compares the top plate with a copy sampled from VCM on the same edge.

SETTLE closes a T of switches across each pseudo-resistor stack and runs the OTA with the ECG
bias and load. When it falls the bias returns to MODE at once and the switches open about
1.7 ms later.

## Results

The table of every row, with minimum, typical and maximum over the corners and the mismatch
run, is doc/datasheet_rows.md, generated from the values of one signoff run by
doc/datasheet_table.py. The rows not met are listed in signoff/pending.

## Curves

The curves come from doc/plot_datasheet.py, which reads the run folders of the same signoff run.

![LNA gain](lna_gain.png)

LNA gain against frequency in both modes at tt, ss_cold and ff_hot (extracted LNA).

![LNA noise](lna_noise.png)

Input-referred noise density in ECG mode at the four corners (extracted LNA, the part .noise
simulates; the junction noise of the pseudo-resistors and switches is calculated in lna_noise
and added to the integrated figure only).

![ADC endpoint deviation](adc_deviation.png)

Endpoint deviation of the sixteen DC levels at 16 kHz and 128 kHz at the four corners
(extracted cdac and comparator, schematic driver and reference).

![Model spectrum](model_spectrum.png)

Spectrum of 4096 codes of the real-number model for a -1 dBFS 99.6 Hz tone at the driver input at
8 kS/s, tt.

![LNA core](lna_layout.png)

The drawn LNA core (layout/lna.tcl, pictured by layout/plot.py).

![cdac](cdac_layout.png)

The drawn cdac (layout/cdac.tcl): the signal array on the west, its mirror image on TOP_REF on
the east, the switch row and bit buses under the signal array, and the top switches between the
arrays.

![comparator](comparator_layout.png)

The drawn comparator (layout/comparator.tcl).
