MOS divider current spread in bias_ref
======================================

The first VREF divider was six diode-connected pfet_01v8_lvt (W = 20 um, L = 1 um), each in
its own well with the body on its source. The ratios were exact, but an operating point at each
corner showed a divider current of 8.7 nA at tt, 0.13 nA at ss_cold and 330 nA at ff_hot. The
VCM tap then read 7 Mohm at tt and about 400 Mohm at ss_cold, far above the 1 Mohm that the
DAC's sampling kick needs.

Every segment holds VREF/6 = 0.2 V, which is well below threshold at every corner, so the current
follows exp((0.2 V - VT)/(n kT/q)). Process and temperature move VT and kT/q enough to spread it
by more than three decades, and no choice of W/L fixes that.

We replaced the segments with res_high_po (six equal segments, 3 Mohm in all). The ratios still
come from matched devices, and the current varies only with the sheet resistance. The VCM tap
reads 0.74 Mohm at tt and 0.80, 0.83 and 0.67 Mohm at ss_cold, ss_hot and ff_hot. The cost is
power, since a resistor needs 0.2 V / I per segment where a diode in weak inversion needs only
n kT/q / I for the same small-signal resistance. The divider was later cut to 1 Mohm in all
for the DAC's sampling kick at 128 kHz (see the note on the VCM error).
