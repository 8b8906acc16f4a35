Common-mode rejection of the extracted LNA
==========================================

A common-mode signal on the electrodes reaches the two input nodes through C1 (100 units of
0.21 pF a side, 21.4 pF in all). Each node divides it between C1 and the rest of its
capacitance, and the loop makes OUT carry 100 times the difference of the two fractions. The
nets that hold still under a common-mode input (VSS, VDD, IB, VLNA, OUT and the fold nodes) all
count as that rest, while TAIL follows the pair's gates and INP and INN move with the input.
1 fF more on one node than on the other gives about 86 dB, so 80 dB needs the two nodes'
parasitics equal within about 2 fF.

lna_cmrr drives 50 Hz onto both electrodes (51 kohm and 47 nF each, 300 mV offset on INP) and
compares the driver output with the differential gain of the same chain, in both modes. On the
schematic LNA it gave 94.0 to 97.5 dB over the corners (build/runs/cmrr_sch_corners) and 92.4
to 99.0 dB over eight mismatch samples at tt (build/runs/cmrr_sch_mismatch). On the first
extracted LNA it gave 64.3 to 66.7 dB over the corners (build/runs/cmrr_base_corners), and
eight mismatch samples at tt gave 65.4 to 65.6 dB (build/runs/cmrr_base_mismatch), so the loss
came from the layout.

Cause
-----

The extracted netlist showed these input-node capacitances, in fF:

=======  =====  ==============  =====  =====  =====
node     VSS    opposite input  OUT    VLNA   IB
=======  =====  ==============  =====  =====  =====
amp_n    49.05  37.17 (INP)     9.63   6.62   0.01
amp_p    65.86  22.70 (INN)     0      9.90   0.71
=======  =====  ==============  =====  =====  =====

The 9.6 fF to OUT and to VLNA are the plate overlaps of the two C2 units and balance each other.
The rest had four sources.

- The buses ran INN, INP, amp_n, amp_p from south to north, so amp_n lay beside INP over the
  array's width and amp_p beside the north dummies.
- The kit's MIM unit has its bottom-plate strap on its east side. Every column's top plate faces
  the strap of its western neighbour, which is an input net inside the array but VSS at the
  west dummy column. In the order ABBA repeated, both edge columns were amp_p.
- The west spines have amp_p on the inner side, next to the OTA's track ends, and amp_n on the
  outer side.
- In the settle row amp_n's track, which crosses the whole non-inverting half to reach its
  spine, lay under the VLNA track for 80 um.

Fix
---

- The buses now run INN, amp_n, amp_p, INP, so each input node lies between its own input bus
  and the other node's bus, and the risers on both sides cross the same kinds of bus.
- The array's east half is drawn as the mirror image of its west half, with mirrored units and
  A and B swapped. Column i and column 19 - i then hold opposite sides in mirror-image units,
  so both nodes see the same neighbours and the same edge of the dummy ring. The column order
  ABABABBABBAABAABABAB also gives both sides the same centroid. C2 sits under columns 9 and 10,
  which are mirror images of each other.
- Grounded metal 4 lines flank the two west spines, so each spine has the other on one side and
  VSS on the other.
- The settle row's channel takes tee_p, amp_p, amp_n, tee_n as its lowest tracks, so each input
  track lies between its own tee and the other input. One pseudo-resistor node follows, and
  then VLNA, which therefore runs a track clear of tee_n and far from the switch gates.

The settle row itself is not mirrored (the non-inverting devices sit to the west, and amp_n's
track is longer), so amp_n keeps 1.7 fF to VLNA. The inner spine still has 0.6 fF to IB on
amp_p, which offsets part of it.

Attempts
--------

All on the extracted LNA. Capacitances are amp_n to VSS and to INP, then amp_p to VSS and to
INN, in fF. Figures are cmrr_db, the worse mode.

=================================  ==========================  ===========================  =============================
design                             capacitances                tt, ss_cold, ss_hot, ff_hot  run
=================================  ==========================  ===========================  =============================
as found                           49.05, 37.17, 65.86, 22.70  65.6, 66.7, 66.7, 64.3 dB    build/runs/cmrr_base_corners
1. buses reordered, ABBAABBAAB x2  48.00, 26.79, 52.75, 22.70  not simulated
2. as 1, east half mirrored        52.65, 22.58, 52.75, 22.70  not simulated
3. as 2, shields, settle channel   60.86, 22.58, 60.03, 22.70  87.6 dB at tt                build/runs/cmrr_draw1_tt
4. as 3, equal-centroid order      60.81, 31.05, 60.14, 31.13  89.3, 89.7, 89.5, 88.3 dB    build/runs/cmrr_draw2_corners
5. as 4, VLNA clear of the gates   60.11, 31.05, 60.14, 31.13  87.6, 88.1, 88.1, 86.7 dB    build/runs/cmrr_draw3_corners
=================================  ==========================  ===========================  =============================

The first attempt reordered the buses and used the column order ABBAABBAAB twice, so each side
has one edge column. It left amp_p 4.8 fF more to VSS, which an extraction of the array alone
traced to the west dummy column. The second mirrored the east half and left amp_n 6.2 fF to
VLNA from the settle channel. The third and fourth moved VLNA to the top of that channel, just
below the switch gate tracks, which raised its coupling to settle_switch from 1.4 fF to 27 fF.
The fifth keeps VLNA low in the channel with 1.9 fF to settle_switch, and is the design kept.
The finer interleave of the fourth adds 8 fF to the opposite input on both nodes alike.

Eight mismatch samples of the kept design at tt gave 85.4 to 89.1 dB
(build/runs/cmrr_draw3_mismatch). lna_ac on the same layout (build/runs/cmrr_draw3_lna_ac):

=======  ==================  ======================  ===================  ==================
corner   gain, ECG and EMG   f_H, ECG and EMG        f_L, ECG and EMG     OUT to amp_n
=======  ==================  ======================  ===================  ==================
tt       39.94, 39.96 dB     397, 2926 Hz            1.5, 1.5 mHz         0.33 fF
ff_hot   39.96, 39.97 dB     506, 3778 Hz            0.17, 0.17 Hz        0.33 fF
=======  ==================  ======================  ===================  ==================

The new channel order also moves the tees' tracks, so lna_settle was run on both layouts. The
tees now carry 12.0 and 8.7 fF to VSS (tee_n and tee_p, against 15.1 and 9.5 fF before) and 1.7
and 1.4 fF to settle_switch_b (against 2.9 and 1.8 fF), and the release moves OUT a little less:

======  ========  ===========================  ===========================  ============================
corner  layout    release offset, ECG and EMG  OUT at the end, ECG and EMG  run
======  ========  ===========================  ===========================  ============================
tt      as found  1.93, 1.91 mV                7.00, 6.17 mV                build/runs/cmrr_base_settle
tt      kept      1.85, 1.73 mV                6.72, 5.85 mV                build/runs/cmrr_draw3_settle
ff_hot  as found  6.89, 5.15 mV                14.57, 10.32 mV              build/runs/cmrr_base_settle
ff_hot  kept      6.78, 4.91 mV                13.88, 9.57 mV               build/runs/cmrr_draw3_settle
======  ========  ===========================  ===========================  ============================

At ff_hot the EMG chain now settles within 1.2 ms, while the ECG chain still misses settle_time
as before.

Note that the settle row's share holds only while that row keeps its present order. A change
to the settle devices must be followed by a new extraction and a run of lna_cmrr.

With the hold gate of the settle path added (doc/failures/lna-settle-extracted.rst) the settle
row gained the settle_hold track, and the nodes read 60.73 and 60.77 fF to VSS and 31.05 and
31.13 fF to the opposite input. lna_cmrr then reads 87.6, 88.2, 88.1 and 86.8 dB at tt,
ss_cold, ss_hot and ff_hot (build/runs/merged_lna), and lna_settle meets both rows at every
corner.
