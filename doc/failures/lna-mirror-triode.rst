Output mirror in triode in the first OTA draft
==============================================

The first open-loop run of lna_ota at tt (feedback through 1 Gohm, 10 pF load) gave 65 to 69 dB.
The PMOS mirror was pfet_01v8 at W/L 1.5/10, which needs about 1.5 V of VSG at 0.2 uA, so
mirror_in sat at 0.2 V and pulled the left NMOS cascode out of saturation. The PMOS cascode bias
came from four 20 um pfet_01v8 diodes, which put VBP2 at 0.39 V and left the mirror with 40 mV.
The NMOS cascode bias, a 80 um diode stack, also left the fold nodes at 0.13 to 0.2 V, with
the sinks in triode.

We moved the mirror and PMOS cascodes to pfet_01v8_lvt (mirror 8/8), generated VBP2 with a
40 um lvt diode, lengthened the VBN2 stack to 160 um and widened the NMOS cascodes to 4/20. The
fold nodes now sit near 0.3 V and the mirror has about 0.25 V. With the test resistor raised to
1e15 ohm, which had itself been loading OUT, the open-loop gain is 86 to 87 dB at tt and ss_hot.

A VBN2 stack of nfet_01v8 at W = 0.42 um and L = 20 um stopped the ss runs with a fatal model
check (Pclm negative). Every long NMOS in the cell uses W = 0.5 um.
