Settle switches released together with the bias
===============================================

In the first settle path the switches opened and the OTA returned to MODE's bias at the same
edge of SETTLE. lna_settle met both rows at every corner without mismatch (release offset
2.7 mV worst, ss_cold in EMG), but six mismatch samples at tt left 1.9 to 129 mV at OUT in EMG,
with settle_ms up to 5.6 ms. ECG stayed at 1.8 to 2.3 mV.

While SETTLE is high the OTA runs with the ECG bias, so the offset stored on the input nodes is
the ECG one. Once the switches are open, any later change of the OTA's offset reaches OUT times
1 + C1/C2 = 101, so the EMG offset, which differs by tens of microvolts with mismatch, becomes
millivolts at OUT. The change from ECG to EMG bias is also slow. With the switches held closed,
the fold nodes rose to 1.79 V for some 50 us, and OUT took about 0.5 ms to come back within
1 mV of VLNA at tt.

We now release in two steps. SETTLE returns the bias to MODE at once, while the switches and the
22 pF load stay on until a 4 nA ramp from the bias mirror trips an inverter about 1.2 ms later
(0.9 ms at ff_hot, 1.4 ms at ss_cold). The loop closed through the switches takes up the EMG
offset, and the load change does not move DC. In that window the loop runs with the EMG bias
and 22 pF, and lna_stb prints its margin as release_margin_deg.

Attempts before the final sizes:

- A single pfet_01v8 of 0.42/8 um mirrored from IB was meant to give 10 nA but gave about 50 nA,
  so the switches opened 0.09 ms after SETTLE fell. EMG mismatch samples reached 686 mV.
- With five 2/8 um units in series (10 nA) but no positive feedback, the ramp gave the switch
  gates edges of several microseconds. The charge then split unevenly between the two sides,
  and the release offset at tt read 3.4 mV in ECG and 4.6 mV in EMG, with one mismatch sample at
  5.8 mV. A 2/0.5 um pfet now pulls the ramp to VDD once the inverter trips, and a 4/0.5 um reset
  device overrides it.
- With the snap device and a delay near 0.5 ms the rows held in six mismatch samples at tt
  (3.6 mV worst), but OUT kept moving for milliseconds after release, up to 9.1 mV from its rest
  level at ss_cold. This is the electrode, not the switches. While SETTLE is high C1 loads INP as
  21 pF to ground, so INP first falls 0.3 V x 21 pF / 47 nF = 134 uV short of the step and
  recovers through 51 kohm with a 2.4 ms time constant. What is left when the switches open
  reaches OUT times 100. The five units are now 2/20 um (4 nA), which holds the switches about
  1.2 ms longer, and the bench runs for 25 ms so that OUT's final level is judged.

With the final sizes the release offset is under 0.5 mV and OUT's final level 4.6 to 6.6 mV from
rest at ss_cold over six mismatch samples, against the 10 mV settle tolerance.
