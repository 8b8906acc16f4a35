Endpoint deviation at ff_hot set by the driver's mirror
=======================================================

With the 1.5 uA driver tail and the held comparator reference, adc_dc read an endpoint deviation
of 2.2 LSB at ff_hot against 0.8 LSB at tt and ss_cold and 0.93 LSB at ss_hot. The figure was
the same at 16 kHz and 128 kHz. Every level gave the same code at both rates at tt, ss_hot and
ff_hot, and within one code at ss_cold, so leakage while TOP floats could not be the cause.

The bow came from the driver. A .dc sweep of adc_driver alone, biased from bias_ref, has an
endpoint deviation of 1.54 LSB at ff_hot over 0.15 to 1.05 V, and its slope falls from 0.986 to
0.951 at the bottom of the range. At ff_hot the reference current is about 35 percent above tt,
so the tail carries 2.15 uA. The NMOS mirror (8/8 um) then needs a VDsat of 0.106 V, and with OUT
at 0.15 V its output device leaves saturation. Its gds rises from 0.07 to 0.53 uS, and the loop
gain falls from 68 to 28. The same mechanism had raised the figure to 2.33 LSB with a 2 uA tail.

The CDAC and the comparator add nothing measurable. In a 128 kHz scratch run of the converter,
the residue left between TOP and TOP_REF after the last decision, read as a fraction of a code,
gives an analog transfer whose endpoint deviation matches the driver's .dc sweep within 0.02 LSB
at every corner. What remains of a code figure above the analog bow is the quantisation of
sixteen single conversions, which can add up to 1 LSB.

The mirror devices are now 32/4 um. With four times the W/L they run near weak inversion, so
their VDsat falls and OUT at 0.15 V keeps them saturated at every corner. The phase margin into
the sampling array and the hold load drops by about 2 degrees, to 74 degrees at worst (ff_hot,
hold load). The driver's current is unchanged, and a 128 kHz scratch run of the converter at tt draws
0.0015 uW more with the new mirror and tracking gates. The channel bench at tt reads 11.41 uW in
all (build/adc/att1_channel). The mirror now sits at a lower VGS than OUT's
mid-range level, so the driver's systematic offset grows from -1.7 to -3.6 mV at tt, and
adc_offset, which has no limit, moves from -4 to -6 LSB.

Attempts
--------

Figures are adc_dc at 16 kHz and 128 kHz, with the first conversion from the same run.

=======================  ==========  ======================  ======================  ===========  ===========  ================
design                   figure      tt                      ss_cold                 ss_hot       ff_hot       run
=======================  ==========  ======================  ======================  ===========  ===========  ================
mirror 8/8, before       deviation   0.8, 0.8                0.8, 0.8                0.93, 0.93   2.2, 2.2     build/adc/base
                         first       1                       2                       1            0
mirror 32/4, lvt         deviation   0.8, 0.8                0.8, 0.67               1.0, 1.0     1.33, 1.33   build/adc/att1
tracking gates           first       0                       1                       0            0
=======================  ==========  ======================  ======================  ===========  ===========  ================

In the mismatch run at tt (eight samples, build/adc/att1_mc) the endpoint deviation reads 0.67
to 1.33 LSB at 16 kHz and 0.67 to 1.07 LSB at 128 kHz, and every first conversion matches its
settled code. The same eight samples at ff_hot (build/adc/att1_mc_ff) read 0.67 to 1.33 LSB at
16 kHz and 0.67 to 1.53 LSB at 128 kHz. The 1.53 LSB of sample 5 comes from the 0.15 V endpoint
alone, which converts one code higher at 128 kHz than at 16 kHz and tilts the endpoint line. With
0.62 LSB of analog bow at that corner, one such flip at an endpoint can still take a single run
past 1.5 LSB.

The lvt tracking gates of the second row are described in the note on the bottom-plate tracking
dead band. The driver's own .dc endpoint deviation is now 0.48 LSB at tt, 0.39 at ss_cold, 0.45 at
ss_hot and 0.62 at ff_hot. Wider mirrors gain little more (0.55 LSB at ff_hot for 64/4 um) and
cost margin (69 degrees), and a longer pair (300/3 um) gains 0.06 LSB for more than twice its gate area.
