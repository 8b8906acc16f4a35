VCM error carried into the next conversion
==========================================

At 128 kHz the frame that sampled a new level converted it tens of LSB off, which was expected,
but the next frame, with the driver settled, still read up to 3 LSB off toward the previous
level, against the 16 kHz code of the same level. The run was adc_dc at tt, with VCM from
bias_ref. Its largest VCM deviation at the fall of SAMPLE_TOP was 47 mV (48 LSB).

When the input steps between two samples, the top plate draws C_T times the step from VCM. With
a 0.9 V step and about 6 pF of array this is 5 pC, and VCM, behind about 0.8 Mohm with 5 pF,
rises by about 0.25 V. It recovers with a time constant near 10 us, so 23 us of SAMPLE_TOP at
128 kHz leaves tens of mV when the top plate is released. That frame converts against a VCM that
has moved on, and its top plate holds the wrong charge, so the next sampling phase draws that
charge back from VCM. Each frame passes on about 6 percent of the error of the one before.

The CDAC cannot avoid this charge, because VCM is the only node that can set the top plate. At
16 kHz the 187 us of SAMPLE_TOP settle the kick fully. At 128 kHz the adc_dc bench applies each
level at the start of a sampling phase, so the kicked frame is never judged, but the echo still
reaches the judged one. With the 3 Mohm divider the 128 kHz endpoint deviation was 0.93 LSB at
tt, 6.0 LSB at ss_cold and 4.0 LSB at ss_hot, against 0.8 to 1.0 LSB at 16 kHz.

A scratch run at ss_cold with the divider cut to 1.5 Mohm (VCM's source near 0.4 Mohm, about
0.8 uA from VREF) brought the 128 kHz deviation to 1.33 LSB and vcm_error_lsb from 134 to 35.

The divider is now 1 Mohm in all (VCM's source near 0.25 Mohm, 1.2 uA from VREF). In the whole
sign-off run the 128 kHz deviation is 1.2 LSB at tt, 0.8 LSB at ss_cold, 1.2 LSB at ss_hot and
1.33 LSB at ff_hot, and vcm_error_lsb is 2.5, 10.6, 8.4 and 2.3 LSB. Holding vcm_error_lsb under
0.25 LSB over every conversion, including those that follow a large step, would need a buffer
on VCM, so that rule stays open.
