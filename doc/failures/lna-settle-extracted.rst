ECG drift after release on the extracted LNA
=============================================

On the schematic lna_settle meets both rows at every corner (build/lead/settle_sch, tt and
ss_cold: OUT's level at 25 ms 5.3 to 6.1 mV from rest, release offset 0.1 to 0.6 mV). On the
first extracted LNA the EMG chain still settled within 1.2 ms, but in ECG OUT left the 10 mV band
a few milliseconds after the switches opened and ended 16 to 20 mV from rest, so settle_time was
missed at every corner and the release offset reached 5.3 mV at ss_hot.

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
as 1, transient at the default vntol                     19.7, 17.3, 18.5, 16.3 mV    build/lead/settle6
4. as 1, switches turned off by a 4 nA ramp into 0.9 pF  9.9, 5.8, 7.4, 13.7 mV       build/lead/settle7
5. as 4 with 1.8 pF, delay of seven units (about 3 nA)   9.1, 4.6, 6.3, 13.0 mV       build/lead/settle8
=======================================================  ===========================  ==================

The first attempt moved the switch gate tracks so that settle_switch_b couples equally to both
input nodes (0.55 fF and 0.44 fF, where amp_p had 2.67 fF), and it is kept. The second and third
were reverted. The third opened the switches only 0.3 ms later (1.49 ms after SETTLE falls at
tt), because the ramp current is set by the mirror's subthreshold law rather than by the units'
width, and it gave no gain.

The fourth attempt found the cause that mattered. The inverter drove settle_switch_b with an
edge of a fraction of a microsecond, much faster than the settle loop (crossing 16 to 27 kHz),
so the channel charge of the switches was left on the input nodes and on the tees, and the
extracted tee and gate capacitances split it differently between the two sides. Its pull-up
now draws 4 nA from the bias mirror into the gates plus two 5/20 um NMOS gates, so the switches
cross their threshold over about 0.2 ms while the loop takes up their charge. The release
offset, then still read 0.1 ms after the inverter tripped and so partly within the ramp, fell to
0.3 to 1.3 mV at every corner. lna_settle now reads it 0.1 ms after settle_switch_b is within
10 percent of VDD, which gives 3.0 mV at tt for the kept design (build/lead/settle9). The fifth attempt doubled that capacitance and
made the release delay seven units long (switches open 1.7 ms after SETTLE falls at tt, 1.4 ms
at ff_hot, 2.0 ms at ss_cold), which is the design kept.

A waveform dump of the kept design at ff_hot (build/lead/dbg2) shows what is left in ECG. While
the switches turn off, the ramp lifts VLNA by 1 mV, and OUT leaves amp_n by 5 mV. The ECG loop
(about 400 Hz) then takes some 2 ms to bring the OTA's input difference back to its 90 uV offset,
which moves OUT another 3 mV, and the electrode's remaining 44 uV moves it 4.4 mV more. OUT ends
13.0 mV from rest. In EMG the faster loop has absorbed the same disturbance before the switches
are off, and OUT ends 8.9 mV from rest.

The bench itself was also mended. With vntol at 10 mV for the transient OUT wandered by
millivolts between runs with different solver settings. The transient now runs at the default
vntol, and only the operating point keeps the relaxed one.

settle_time stays in signoff/pending with the ECG figure at ff_hot (13.0 mV at 25 ms, so
settle_ms reads the run length). The next steps are a still longer hold at the fast corner, where
the mirror current is highest, and a VLNA tap that the switch gates cannot lift.

The bench's starting state
--------------------------

At gmin 1e-20 the transient's own operating point does not close at the default vntol, and
ngspice then falls back to a transient operating point. Until 2026-12-25 the bench read its rest
level from wherever that fallback left the chains. Once the OTA's sinks were drawn as 3.5 um
devices (doc/failures/channel-bench-run-time.rst), the fallback left the inverting input of the
ECG chain 150 mV from VLNA at tt (rest level 649 mV, settle_ms the run length, release offset
153 mV; build/lna_tt). With a power-up pulse on SETTLE but still the computed operating point
(SETTLE high from 0, 10 us or 50 us), the operating point and its fallback both failed at tt on
the layout as committed ("Transient op failed, timestep too small"). More DC iterations (itl1
1000), more gmin and source steps, gmin at 1e-18 or 1e-17, and a stop and resume with the
operating point at the relaxed vntol did not close it either.

The transient now starts from power-up (uic, every node at 0 V) with a power-up pulse on SETTLE
from 50 us to 0.5 ms, as the host gives after power-up, and the step comes at 10 ms. The
operating point is kept only as the check that the inputs can sit at VLNA. Four corners
(build/settle_chk, extracted LNA):

=======  ===================  ====================  ===================  ====================
corner   settle, ECG and EMG  release offset, mV    OUT before the step  OUT at the end, mV
                              ECG and EMG           from rest, mV        ECG and EMG
=======  ===================  ====================  ===================  ====================
tt       0.19, 1.21 ms        1.93, 1.91            4.3, 3.5             7.0, 6.2
ss_cold  0.23, 1.14 ms        0.83, 0.85            2.3, 2.2             6.4, 6.1
ss_hot   0.23, 1.18 ms        1.32, 1.17            4.6, 3.7             7.4, 6.3
ff_hot   run length           6.89, 5.15            12.8, 8.5            14.6, 10.3
=======  ===================  ====================  ===================  ====================

At ff_hot OUT is already 12.8 mV (ECG) and 8.5 mV (EMG) from rest before the step, 9.5 ms after
the power-up pulse ends: the release leaves that much on C2 for good, which is the drift above,
now seen without a step. The EMG chain, which ended 8.9 mV from rest in the bench's earlier form,
ends 10.3 mV from rest.
