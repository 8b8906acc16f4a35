ECG drift after release on the extracted LNA
=============================================

On the schematic lna_settle meets both rows at every corner (build/runs/settle_sch, tt and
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
1. switch gate tracks placed farthest from the inputs    9.4, 17.5, 12.1, 16.3 mV     build/runs/settle2
2. as 1, inner switches 0.6 um wide in place of 1.5 um   16.5 mV at ss_hot, 10.2 at   build/runs/settle3
                                                         ff_hot
3. as 1, release delay current halved (2 nA)             18.6, 16.1, 17.6, 9.6 mV     build/runs/settle5
as 1, transient at the default vntol                     19.7, 17.3, 18.5, 16.3 mV    build/runs/settle6
4. as 1, switches turned off by a 4 nA ramp into 0.9 pF  9.9, 5.8, 7.4, 13.7 mV       build/runs/settle7
5. as 4 with 1.8 pF, delay of seven units (about 3 nA)   9.1, 4.6, 6.3, 13.0 mV       build/runs/settle8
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
10 percent of VDD, which gives 3.0 mV at tt for the kept design (build/runs/settle9). The fifth attempt doubled that capacitance and
made the release delay seven units long (switches open 1.7 ms after SETTLE falls at tt, 1.4 ms
at ff_hot, 2.0 ms at ss_cold), which is the design kept.

A waveform dump of the kept design at ff_hot (build/runs/dbg2) shows what is left in ECG. While
the switches turn off, the ramp lifts VLNA by 1 mV, and OUT leaves amp_n by 5 mV. The ECG loop
(about 400 Hz) then takes some 2 ms to bring the OTA's input difference back to its 90 uV offset,
which moves OUT another 3 mV, and the electrode's remaining 44 uV moves it 4.4 mV more. OUT ends
13.0 mV from rest. In EMG the faster loop has absorbed the same disturbance before the switches
are off, and OUT ends 8.9 mV from rest.

The bench itself was also mended. With vntol at 10 mV for the transient OUT wandered by
millivolts between runs with different solver settings. The transient now runs at the default
vntol, and only the operating point keeps the relaxed one.

settle_time then stayed in signoff/pending with the ECG figure at ff_hot (13.0 mV at 25 ms, so
settle_ms read the run length). The lift of VLNA turned out to be the cause, and it came from the
hold devices rather than from the switch gates (see "The hold devices closed too early" below).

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

The hold devices closed too early
---------------------------------

The hold devices took their gate from settle_switch, which falls at once when the release delay
trips, while the series devices turn off on settle_switch_b's ramp over about 0.2 ms. For that
time the inverting side's tee joined OUT to VLNA through the outer series device and the hold
device, and the OTA, which holds OUT at VLNA plus its offset, drove its offset across that path
into VLNA's 2 Mohm. A waveform dump of the extracted ff_hot run showed VLNA rising by 1.02 mV
(0.34 mV at tt, scaling with the offset, 90 uV against 28 uV) in exactly the window between
settle_switch falling and settle_switch_b passing 1 V. amp_p followed VLNA while its own series
device still conducted and kept 0.92 mV of it, and the OTA's input difference fell from 90 uV to
12 uV because the loop was loaded. The budget for the release offset at ff_hot is 5 mV on C2's
0.18 pF, that is 0.9 fC of net difference between the two sides. Gate overlap in this PDK gives
only 0.06 fC for a 1.5 um gate swinging 2 V, so the channel and overlap charge could not have
made it.

The hold gate is now its own net, settle_hold, driven from settle_switch_b by a skewed inverter
(pfet_01v8_lvt 8/1 against nfet_01v8 0.42/8), so each tee breaks before it makes. A DC sweep of
the series pair with 0.1 mV across it puts the point where it exceeds 10 Gohm at 0.85 V
(ss_cold), 1.06 V (tt), 1.09 V (ss_hot) and 1.31 V (ff_hot). The inverter trips at 1.00, 1.26,
1.10 and 1.56 V, so the pair is above 10 Gohm at every corner when the hold devices conduct, and
OUT's millivolt from VLNA drives well under a picoampere into VLNA's 2 Mohm. The lvt pull-up makes
the trip follow the switches' own threshold. It is 1 um long because at 0.35 um it leaks 0.66 uA
at ff_hot with settle_switch_b at VDD, against 4.8 nA now (36 pA at tt). C_L's park switches in
EMG move 12 pF from OUT onto VLNA, and they now follow settle_hold as well, so they charge VLNA
only after amp_p has stopped following it. VLNA then returns through its 2 Mohm and takes amp_p
back with it. This also keeps the 22 pF load on OUT for as long as the switches conduct, as the
SETTLE-high stability assumes.

The remaining charges on the extracted core are small against the budget. settle_hold couples
0.052 fF to amp_p and 0.043 fF to amp_n, so its 2 V swing leaves 0.02 fC of difference.
settle_switch_b couples 0.44 fF and 0.55 fF, and the 0.5 to 0.75 V it still rises after the
series devices are off leaves under 0.1 fC. lna_settle now takes the switches as open only once
the hold gate is also within 10 percent of VSS. At ff_hot that comes up to 20 us after
settle_switch_b reaches 0.9 VDD, and at the other corners the hold gate is down first. The
release offset is read 0.1 ms after that.

Both attempts on the extracted LNA, four corners, lna_settle. The first had the inverter's pull-up
at 4/0.35 um against 0.42/4 um (trips 1.11 to 1.71 V), which met both rows but leaked as above.

=======  =======  ===================  ==================  ===================  ==================
attempt  corner   settle, ECG and EMG  release offset, mV  OUT before the step  OUT at the end, mV
                                       ECG and EMG         from rest, mV        ECG and EMG
=======  =======  ===================  ==================  ===================  ==================
1        tt       0.19, 1.21 ms        1.15, 0.09          1.14, 1.82           3.85, 4.39
1        ss_cold  0.23, 1.14 ms        1.01, 0.07          0.51, 1.49           4.61, 5.39
1        ss_hot   0.23, 1.18 ms        0.99, 0.11          1.99, 2.79           4.68, 5.34
1        ff_hot   0.15, 1.22 ms        1.40, 0.30          3.20, 3.56           4.82, 5.28
2        tt       0.19, 1.21 ms        0.98, 0.06          1.19, 1.83           3.90, 4.37
2        ss_cold  0.23, 1.14 ms        0.89, 0.17          0.58, 1.50           4.66, 5.40
2        ss_hot   0.23, 1.18 ms        0.89, 0.04          2.03, 2.80           4.70, 5.31
2        ff_hot   0.15, 1.22 ms        1.19, 0.01          3.27, 3.58           4.97, 5.38
=======  =======  ===================  ==================  ===================  ==================

The runs are build/runs/settle_a1 and build/runs/settle_a2, and the second is the design kept. The
first attempt also met both rows at the five crossings (at most 1.30 ms and 1.25 mV,
build/runs/cross_a1). A dump of its ff_hot run shows VLNA moving by 80 uV during the ramp where
it moved by 1 mV, and amp_p keeping 0.10 to 0.15 mV above VLNA where it kept 0.92 mV. The EMG
chain's VLNA now dips by 1 mV when the park switches close, and amp_p returns to within 0.12 mV
of VLNA 0.1 ms later.

lna_ac, lna_stb and lna_noise at tt and ff_hot on the extracted LNA of the second attempt still
meet every row (gain 39.94 to 39.96 dB, f_L at most 0.17 Hz with the switches fitted and open,
settle margin 77.7 deg at ff_hot, noise 3.45 uVrms at ff_hot). The runs are build/runs/a2_lna_ac,
build/runs/a2_lna_stb and build/runs/a2_lna_noise.

The common-mode redraw (doc/failures/lna-common-mode.rst) then moved the tee and input tracks of
the settle row. On the layout with both changes, lna_settle settles within 0.23 ms (ECG) and
1.22 ms (EMG) at every corner, with release offsets of at most 0.95 mV (ECG, ff_hot) and OUT
at most 5.5 mV from rest at the end of the run (build/runs/merged_lna).
The clean-clone CI of 85f6336 read the same: settle_time at most 1.22 ms and
settle_release_offset at most 0.95 mV at ff_hot, both met at every corner.
