Comparator noise of the minimum StrongARM
=========================================

The comparator_noise testbench estimates the comparator's input-referred noise from .noise. A
short transient of the same cell gives the integration time T_int, from the rise of CLK until
the latch takes over (LATP and LATN leave ground at 0.1 V), and the drain level reached by then.
The .noise run holds both drains at half that level with sources of the testbench, reads the
differential drain-current noise of the pair in them, refers it to the input over the pair's
gm, and refers the white density over T_int with a noise bandwidth of 1/(2 T_int). Only the pair
is counted, so the figure is an estimate.

The first-cut cell (4/0.5 um pair, 1/0.15 um tail, 1 fF wire estimates) read 0.32 to 0.84 mV
rms against the budget of 0.3 mV (schematic, build/adc/cmp0_noise).

========  ===========  =========  ==================  ==========
corner    T_int (ns)   gm (uS)    density (nV/rtHz)   noise (mV)
========  ===========  =========  ==================  ==========
tt        0.90         86.3       19.6                0.46
ss_cold   10.4         8.9        46.4                0.32
ss_hot    2.55         33.9       31.3                0.44
ff_hot    0.18         155        15.8                0.84
========  ===========  =========  ==================  ==========

Cause
-----

The tail at full gate drive sits deep in triode, so the pair's own VSG of about VDD - VCM sets
its current. The pair then runs in strong inversion (8.4 uA a side and gm/ID 10 at tt, 26 uA and
gm/ID 6 at ff_hot), and the drains, about 8 fF each, reach the latch's threshold within a
nanosecond. With T_int = C V_take / I and gm = (gm/ID) I, the estimate becomes
4kT gamma / ((gm/ID) C V_take), so the noise is set by the pair's inversion level and the drain
capacitance, and the current only sets the speed.

As a hand check at tt, gm 86.3 uS and T_int 0.90 ns give 0.38 mV with gamma 2/3 and 0.46 mV
with gamma 1. The testbench reads 0.46 mV, and its density corresponds to gamma 1.0 for this
0.5 um device.

First fix, a weak tail
----------------------

The tail was first made 1/4 um, so the pair runs near weak inversion (0.13 uA a side at ss_cold to
2.5 uA at ff_hot), the pair is 8/1 um, and each drain carries a 27 fF MIM capacitor
(cap_mim_m3_1, 3.5 by 3.5 um). The estimate is 0.11 to 0.19 mV at the four corners (schematic,
build/adc/cmp2_noise), and a 1 mV input is decided within 0.31 us of the rise of CLK at worst,
against the 3.9 us high phase at 128 kHz.

========  ===========  =========  ==================  ==========  ==================
corner    T_int (ns)   gm (uS)    density (nV/rtHz)   noise (mV)  1 mV decided (ns)
========  ===========  =========  ==================  ==========  ==================
tt        34.4         16.6       37.7                0.144       45
ss_cold   241          2.51       77.0                0.111       311
ss_hot    78.5         6.42       60.0                0.151       108
ff_hot    13.0         33.4       30.9                0.191       18
========  ===========  =========  ==================  ==========  ==================

At tt, gm 16.6 uS and T_int 34.4 ns give 0.14 mV by hand with gamma 2/3. The density
corresponds to gamma 0.71. Above 10 MHz the drain-current density is flat within 2 percent, and
flicker noise from 1 kHz up adds about 4 percent to the variance at ss_cold, where the noise
bandwidth is narrowest (2 MHz).

The input offset falls with the larger pair. Thirty mismatch seeds of the comparator alone at
tt, with INP ramped 0.1 mV a cycle across INN at a 1 MHz clock, give a sigma of 5.3 mV for the
first cut and 3.0 mV for the new cell, with the same seeds (scratch runs, schematic,
build/adc/noise). The new cell still needs trtol 1: at the default trtol it decides 0.5 mV
inputs wrongly at tt and ff_hot.

In the converter
----------------

adc_dc at tt gives every code 1 or 2 LSB higher than before (build/adc/dr19_base against
build/adc/cmp1, schematic). The gain error stays at -19.6 LSB, adc_offset moves from -6 to
-4 LSB, and the first conversion still matches its settled code. A 128 kHz scratch run that
reads the residue between TOP and TOP_REF after the last decision (build/adc/dr19) shows why.
The analog value of every level is the same within 0.1 LSB with both cells, but the first-cut
comparator decided 2.0 to 3.2 LSB below it, and the new one 0.2 to 1.1 LSB, close to the ideal
0 to 1 of a truncating converter. The first-cut comparator's threshold therefore sat about 2 mV
off in the converter, against 0.05 mV on ideal sources, which points to the pair's kick within
its 1 ns integration, since TOP and TOP_REF take it through different impedances. The new cell
integrates for 35 ns at tt. At ss_cold, where the first-cut cell already integrated for 10 ns,
adc_offset barely moved (from -4 and -3.5 LSB to -3.5 LSB at the two rates).

The endpoint deviation at tt rises from 0.8 to 1.07 LSB at both rates, although the analog bow
is 0.46 LSB with either cell. The shift of the codes moves where the quantisation of the sixteen
single conversions falls, as described in the note on the quarter-range pattern at 128 kHz.
At the other corners the figure fell, and at ff_hot, where the first-cut comparator was fastest,
adc_offset moved from -8.5 to -5.5 LSB. At ss_hot the first conversion after the step from 1.05
to 0.21 V now reads one code above its settled code, which the 1 LSB limit still holds.

=======  ==================  ==================  ==============  ======================
corner   deviation before    deviation after     first before,   runs after
         (16k, 128k)         (16k, 128k)         after
=======  ==================  ==================  ==============  ======================
tt       0.8, 0.8            1.07, 1.07          0, 0            build/adc/cmp1
ss_cold  0.8, 0.67           0.67, 0.67          1, 1            build/adc/cmp1_ss_cold
ss_hot   1.0, 1.0            0.8, 0.6            0, 1            build/adc/cmp1_ss_hot
ff_hot   1.33, 1.33          0.67, 0.67          0, 0            build/adc/cmp1_ff_hot
=======  ==================  ==================  ==============  ======================

The figures before are those of build/adc/att1 (the same blocks as build/adc/dr19_base at tt).

The channel bench at tt reads an SNDR of 51.53 dB against 51.33 dB, a gain of 39.78 dB against
39.77 dB and 11.46 uW against 11.41 uW (build/adc/cmp1_channel against build/adc/cmp_base_channel,
extracted LNA, other blocks schematic).

Run time of the weak tail
-------------------------

The slow integration and the separate regeneration add time points at every clock edge. The
comparator alone at 128 kHz takes 262 points a cycle against 186 for the first cut (scratch
runs in build/adc/noise). Of fifteen other sizings of tail, pair, capacitor, reset and clock
devices, the cheapest took 231 points a cycle and read 0.31 mV at ff_hot, and those within the
budget took 242 to 273. adc_dc at tt took 514 CPU-seconds against 372 (build/adc/cmp1,
build/adc/dr19_base), and the channel bench at tt 1897 against 1417 (build/adc/cmp1_channel,
build/adc/cmp_base_channel), each on one core with other runs sharing the machine. Both benches
therefore run about 35 percent longer. A whole clean-clone CI with this cell took 248
CPU-minutes against the budget of 180, with the channel and adc_dc benches taking most of it.

Fix
---

Since the current only sets the speed, the tail is back at full drive (1/0.15 um) and the drain
capacitors carry the noise instead. With the 8/1 um pair and a 6 by 6 um cap_mim_m3_1 of about
75 fF on each drain, scratch runs of benches/comparator_noise.sp read the estimates below
(schematic). The pair sits in moderate inversion, and the larger capacitance makes up for its
lower gm/ID.

========  ===========  ==========  ==================
corner    T_int (ns)   noise (mV)  1 mV decided (ns)
========  ===========  ==========  ==================
tt        12.2         0.136       16
ss_cold   321          0.076       405
ss_hot    47.2         0.121       65
ff_hot    2.83         0.219       4.3
========  ===========  ==========  ==================

At ss_cold the pair's VSG nearly takes the whole 1.6 V, so the current and the integration are
slowest there, and the noise lowest. A scratch run of adc_dc at tt with this cell took 381
CPU-seconds against 372 for the first cut, and read an endpoint deviation of 0.6 LSB at both
rates with the first conversion matching its settled code. The figures of the whole set of
corners are those of the clean-clone CI in the README.
