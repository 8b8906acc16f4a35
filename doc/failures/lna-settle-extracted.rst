ECG drift after release on the extracted LNA
=============================================

On the schematic lna_settle meets both rows at every corner (build/lead/settle_sch, tt and
ss_cold: OUT's level at 25 ms 5.3 to 6.1 mV from rest, release offset 0.1 to 0.6 mV). On the
extracted LNA the EMG chain still settles within 1.2 ms, but in ECG OUT leaves the 10 mV band a
few milliseconds after the switches open and ends 9 to 19 mV from rest, so settle_time is missed
at three of the four corners.

What the waveforms show
-----------------------

A waveform dump of the extracted tt run shows a jump of 2 mV at OUT when the switches open, then
a rise of about 16 mV in ECG (7 mV in EMG) with a time constant near 2 ms. The electrode is
still 65 uV short of the step at that moment, which accounts for about 6.5 mV at OUT in both
modes. The non-inverting input jumps 62 uV at the release in ECG and 35 uV in EMG, and VLNA is
kicked by about 1 mV for some 50 us. The extracted netlist carries more capacitance from tee_n
than from tee_p to VSS (15 fF against 9.5 fF) and to the switch gates (2.9 fF against 1.8 fF
from settle_switch_b), so the two tees do not return the same charge to the input nodes, and in
ECG the slow loop with 22 pF on OUT leaves the difference on C2. We did not find the whole cause
within three attempts.

Attempts
--------

All on the extracted LNA, four corners, lna_settle. Figures are OUT's level at 25 ms from rest
in ECG, the failing mode. The first two runs still used the relaxed vntol in the transient (see
below), so they are not exactly comparable with the last two.

=======================================================  ===========================  ==================
design                                                   tt, ss_cold, ss_hot, ff_hot  run
=======================================================  ===========================  ==================
1. switch gate tracks placed farthest from the inputs    9.4, 17.5, 12.1, 16.3 mV     build/lead/settle2
2. as 1, inner switches 0.6 um wide in place of 1.5 um   16.5 mV at ss_hot, 10.2 at   build/lead/settle3
                                                         ff_hot
3. as 1, release delay current halved (2 nA)             18.6, 16.1, 17.6, 9.6 mV     build/lead/settle5
kept (as 1), transient at the default vntol              19.7, 17.3, 18.5, 16.3 mV    build/lead/settle6
=======================================================  ===========================  ==================

The first attempt moved the switch gate tracks so that settle_switch_b couples equally to both
input nodes (0.55 fF and 0.44 fF, where amp_p had 2.67 fF), and it is kept. The second and third
were reverted. The third opened the switches only 0.3 ms later (1.49 ms after SETTLE falls at
tt), because the ramp current is set by the mirror's subthreshold law rather than by the units'
width, and it gave no gain.

In the kept design the EMG chain ends 6.7 to 12.1 mV from rest (over 10 mV at tt and ss_hot),
and the release offset reads 1.5 to 5.3 mV, over 5 mV in EMG at ss_hot. The settle path closes
the loop with 77 to 82 degrees of margin at every corner, so the drift is not ringing.

The bench itself was also mended. With vntol at 10 mV for the transient OUT wandered by
millivolts between runs with different solver settings. The transient now runs at the default
vntol, and only the operating point keeps the relaxed one.

The rows stand in signoff/pending with these figures. The next step is to balance the two tees
in the layout (the same wire length and gate overlap to each) and to check the remaining slow
rise against a run with the electrode replaced by a stiff source.
