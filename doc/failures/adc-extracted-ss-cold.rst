Static error at ss_cold and 128 kHz on the extracted converter
==============================================================

With the cdac and the comparator drawn, adc_dc meets the specification's linearity row at every
corner, but at ss_cold and 128 kHz two rows of the project's own are missed. The figures are from
a clean-clone CI of 38adcde run on six cores of this machine (taskset -c 2-7), extracted cdac and
comparator, schematic driver and reference.

================================  ======  =======  =======  =======  ==============
row                               tt      ss_cold  ss_hot   ff_hot   schematics
================================  ======  =======  =======  =======  ==============
endpoint deviation, 128 kHz       1.07    1.53     1.00     1.33     0.6 to 1.0
endpoint deviation, 16 kHz        1.07    0.80     1.00     1.00     0.6 to 1.0
first conversion error (LSB)      0       2        1        0        0 to 1
================================  ======  =======  =======  =======  ==============

The first conversions after the 0.15 to 1.05 V and the 0.27 to 0.93 V steps read 959 and 840,
two codes under the settled 961 and 842. The settled 0.93 V level reads 842 where the schematics
read 840, and that one level sets the 1.53 LSB. Every code is a single conversion, so each level
carries up to half a code of quantisation as well (DR19).

Diagnosis
---------

The drawn array's bottom plates carry far more capacitance to VSS than the schematic's wire
estimates (0.93 pF on bit 9's plates against 60 fF, 2.3 pF over all plates), which the driver
and the tracking gates must settle in the sampling phase. Two runs of the ss_cold deck from the
CI above, with the extracted netlist edited, test that (build/runs/ss_cold_load):

- without the twelve bottom-plate capacitances to VSS, the 0.93 V level still reads 842, the
  128 kHz deviation is 1.87 LSB and the first conversion error 2 LSB;
- without any of the cdac's extracted capacitances, the 0.93 V level reads 840 and the first
  conversion error is 1 LSB, but other levels move by a code and the deviation reads 1.87 LSB at
  both rates.

So the bottom-plate load alone does not explain the miss, and a change of a few femtofarads
moves single codes by one or two at this corner. The cause is not found yet: the miss may be
code noise of single conversions near a 1.5 LSB edge rather than a bow that the layout adds,
which these runs cannot tell apart. The next attempt should measure the transfer with more than one conversion a
level at that corner, to tell a true bow from code noise, before the driver or the tracking
gates are changed. The rows stand in signoff/pending after this first attempt.
