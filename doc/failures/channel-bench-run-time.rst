Channel bench run time
======================

The channel bench takes about 27 minutes a corner on one core (1644 s at tt and 1625 s at
ff_hot in the whole sign-off run of 2026-12-24, with all four corners sharing eight cores). That
is about 12.5 s for each of its 131 conversions, against a target of 10 minutes for the whole
bench. The whole sign-off run then takes about 35 minutes, against an aim of 30.

A count of the time points over the first frames showed where the time goes. About 180 points
fall in each CLK cycle, nearly all within a few ns of the two edges, with a median step of 0.1 ns.
The comparator's regeneration sets the rising edge, and the controller's outputs, the CDAC's
drivers and the comparator's reset set the falling edge. Device evaluation is two thirds of the
run, and the LNA's 97 transistors alone cost 30 percent of the run time (a run with the LNA replaced by a
resistor took 49 s where the full channel took 69 s).

We tried five changes to the simulator's options on a nine-conversion copy of the deck:

- reltol 1e-3 in place of 1e-4 ran 1.7 times faster, but moved single codes by up to 3 LSB,
  which the 40 dB tone row cannot absorb, so it was dropped.
- trtol 7 in place of 1 gave no gain here. The note on the comparator's time step records wrong
  decisions within 2 mV at that setting, so trtol stays at 1.
- method=gear gave no gain.
- Looser chgtol and abstol gave no gain and moved codes by 1 to 2 LSB.
- KLU gave about 6 percent. bypass=1 broke the conversion (the first code read 1009 and every
  later one 1023).

None is kept. The run time stays over target and is recorded in the README.

The bench now judges 40 conversions at 8 kS/s of a 200 Hz tone, exactly one period, after the
same two settling frames. The post script refuses a count that does not hold a whole number of
tone periods. At tt the run took 434 s of wall time with three other runs sharing the machine,
and it read the same gain (39.78 dB) and power (9.52 uW) as the 128-conversion run on the same
schematic.

Extracted LNA
-------------

Once every LNA row ran on the extracted netlist, the channel bench took about 35 minutes a corner
on one core, and the clean-clone CI 251 CPU-minutes. A seven-frame copy of the deck at tt took
102 s with the schematic LNA and 371 s with the extracted one, over the same number of time
points (21652 and 21742). The extracted netlist holds 404 transistors, since the generator draws
every row of a multiplied device (the sinks are 0.5/20 um, three in series and seven in parallel)
and every finger of the input pair as its own device, where the schematic has 127 instances with
multipliers. KLU took 299 s on the same copy, and it is kept in the channel and lna_settle decks.
In the next clean-clone CI the channel corners took about 20 minutes each, and the whole run 158
CPU-minutes, inside the 180 budget. Drawing the sinks as single wide devices, in the schematic as
well, would cut the extracted device count further, but it changes their narrow-width bin and so
needs the bias and noise rerun.

Fewer extracted devices
-----------------------

The clean-clone CIs of d293c1a and ce562fa took 218 and 233 CPU-minutes, 33 minutes of wall time
on eight cores. The channel bench took about 27 minutes a corner and adc_dc about 8 minutes for
each of its twelve runs; together they were about 190 CPU-minutes.

A four-frame copy of the channel deck at tt (skip 0, count 3) took 108 s on the extracted LNA of
404 transistors and 53 s with the schematic LNA, over the same 15,400 time points, with matrix
loading about 70 percent of the time. With the extracted netlist's parallel devices folded into
one instance each, for this measurement only, it took 58 s: the device count, not the extracted
capacitance, sets the extracted LNA's cost. So the OTA now draws its wide devices as few wide
fingers:

- The input pair is two 50 um fingers a device in place of ten of 10 um, same area and drain
  diffusion, and the dummies at the row ends are single 50 um fingers.
- Each sink leg is three 3.5/20 um devices in series in place of three rows of seven 0.5/20 um
  devices. The reference that sets VBN1 is then twenty units of a leg in series, one seventh of a
  leg's current, and the sink that sets VBP2 is a copy of it. With 21 units in series the legs
  drew 4.5 to 5.6 percent more than the narrow design, which moved the folding current by up to 33
  percent, so the reference is twenty units long: the operating point of the LNA alone then puts
  the sink legs within 1.3 percent of the narrow design's at the four corners and VBP2 within
  1 mV, and the folding current within 3 to 9 percent (scratch runs of an .op deck, not
  committed).

The extracted netlist now holds 226 transistors. DRC, LVS and the extracted gain row pass. The
channel at tt took 964 s in a run that shared the eight cores with nine others (build/lna_tt),
against 1693 s in the CI of ce562fa, with gain 39.78 dB, SNDR 50.8 dB and power 11.71 uW.

Other attempts
--------------

- reltol for adc_dc (tt, whole deck). Against a run at reltol 3e-5, reltol 1e-4 gives the same
  code at 31 of the 32 levels and 1 LSB apart at one; 2e-4 and 3e-4 move 24 and 14 codes by 1 to
  2 LSB, for 18 and 28 percent fewer time points. reltol stays at 1e-4.
- KLU for adc_dc: 15.7 s against 14.5 s on a 2 ms copy, no gain.
- The comparator's held reference is 1228 units like the top plate. Replacing them by one
  capacitor (for the measurement only) took 14.1 s against 14.8 s on the same copy, so its units
  stay.

Two cores
---------

The clean-clone CI of 60a3f01 ran on two cores of the machine of that day (taskset -c 0,1, so signoff ran
two jobs at a time), as a 2-core CI machine would: 106.6 minutes of wall time, inside the 120
such a machine has, and 207 CPU-minutes, still over the 180 budget. From the run folders' file
times: adc_dc 98 CPU-minutes (8.2 minutes a run, as on eight busy cores), the channel 56 (14
minutes a corner, where eight busy cores had taken 21 with the same netlist and 27 with the old
one), lna_stb 18, the model 9, lna_settle 6, psrr 4, lna_ac 3 and the flow 2. lna_stb was 2.4
CPU-minutes before the OTA was redrawn: its three operating points at gmin 1e-20 now close only
by true gmin stepping, 30 s a corner becoming 200 to 500 s everywhere but ss_cold, which starts at
gmin 1e-12. That and fewer simulated frames in adc_dc at 128 kHz, where every level now holds
two, are what is left to try. The clean-clone CI of a8a7fa2, which changes only documents, took
27.9 minutes and 184 CPU-minutes on all eight cores, with the same figures.

Within 160 CPU-minutes
----------------------

With the converter still to be drawn, the budget became 160 CPU-minutes on eight cores and 100
minutes on two. The clean-clone CI of 202b48b took 185 CPU-minutes on eight cores: adc_dc 96.8,
the channel 43.2, lna_cmrr 10.4, the model 8.5, lna_settle 5.4, psrr 3.8, lna_ac 5.2, the flow
1.9 and lna_stb 1.3. A SAR transient costs by clock cycles, and an operating point at gmin
1e-20 S costs by its gmin stepping, so each cut below takes cycles or stepping away and leaves
every row at the same corners, samples, levels and clock rates.

- lna_stb solves its operating points at gmin 1e-12 S, where the margins are those at 1e-20 S
  within 0.02 deg and no gmin stepping is needed: 32 s at tt in place of 7.8 minutes.
- The channel judges 20 conversions of a 400 Hz tone, one period at 8 kS/s, and the model's
  channel tone moved with it, since model_gain is compared with channel_gain. The run ends one
  cycle after the last judged frame, whose code is registered in its cycle 14: 353 cycles a
  corner in place of 688. At tt the clean-clone CI of 85f6336 read 39.72 dB, 50.03 dB and
  11.71 uW, against 39.72 dB, 50.04 dB and 11.71 uW in a run with one more frame after the last
  judged one.
- psrr solves at gmin 1e-12 S: at 100 Hz the input nodes see C2 as some 8 Gohm, and the four
  corners read within 0.05 dB of 1e-20 S.
- lna_cmrr solves at gmin 1e-12 S. At 50 Hz each input node sees C1, some 6 nS. Run at both
  gmins over the four corners and the eight-sample mismatch run (signoff sim of lna_cmrr on the
  extracted LNA of 85f6336, run folders not kept), 1e-12 S read 87.50, 88.16, 87.58 and 86.09 dB
  at tt, ss_cold, ss_hot and ff_hot and 85.55 to 88.16 dB over the samples, against 87.61,
  88.16, 88.12 and 86.76 dB and 85.63 to 88.24 dB at 1e-20 S: 0 to 0.7 dB lower, never higher
  in the worse mode. The run at tt took 41 s in place of 187 s.
- adc_dc at 128 kHz gave every level two frames, one that takes the step's kick and one that is
  judged. Only the seven steps of 0.5 V or more need the kicked frame, whose conversion is the
  first conversion after the step. The smaller steps now change at cycle 5 of a conversion, as
  at 16 kHz, and the next frame is judged: 24 frames at 128 kHz in place of 33, 656 cycles a run
  in place of 800. The post script now asks for a first conversion after each step of 0.5 V or
  more in the order the levels are applied, where it asked for sixteen. In the clean-clone CI of
  85f6336 every ADC row read as in the CI of 202b48b: 0.6 LSB at tt and 1.0 LSB worst at both
  rates, 0.53 to 1.13 LSB over the mismatch samples, first conversion error 0 LSB at tt and 1 LSB
  worst, offset -5 LSB and gain error -19.6 LSB at tt.

The machine these runs shared
-----------------------------

On the machine of this work, which runs these decks some two times slower than the one the budget
was first measured on, the new adc_dc took 602 s of CPU alone at tt (0.92 s
a cycle), 952 s with four other runs beside it (1.45 s a cycle), and about 2.7 s a cycle with
six others, where the CI of 07ba09c had measured about 0.5 s a cycle with eight runs sharing the
cores and the converter's locked limits count about seven CPU-minutes for one run of 800 cycles.
The channel at tt took 1414 s for 353 cycles (4.0 s a cycle) with up to seven runs beside it. A
fixed integer loop in Python took 5.2 s alone and 5.4 to 8.1 s as one of eight copies, so a run's
CPU time here grows with the number of runs sharing the machine. adc_dc's time-out is 60
minutes, since at 2.7 s a cycle a run takes about 30.

The clean-clone CI of 85f6336 on eight cores of this machine took 49.9 minutes of wall time and
340 CPU-minutes: adc_dc 190 (950 s a run, 1.45 s a cycle), the channel 92 (1377 s a corner, 3.9
s a cycle), the model 17, lna_settle 9, the faults 7, lna_cmrr 6 (29 s a run, 52 s in the CI of
202b48b on the faster machine), lna_ac 4, lna_stb 3, the flow 3, signoff/lna.toml 3 and psrr 2.
At the per-cycle costs of the CI of 202b48b (0.6 and 1.8 s), adc_dc's 7872 cycles and the
channel's 1412 would come to about 79 and 42 CPU-minutes, an estimate, not a run. The budget is
not met on this machine and stays in signoff/pending.

The clean-clone CI of the same commit on two cores of this machine (taskset -c 0,1, two runs at
a time) took 95.1 minutes of wall time and 184 CPU-minutes, with every value the same: adc_dc
96.5 (483 s a run, 0.74 s a cycle), the channel 44.8 (672 s a corner, 1.9 s a cycle), the faults
11.7, the model 11.0, lna_settle 8.5, lna_cmrr 3.3, signoff/lna.toml 3.0, the flow 2.6, lna_ac
2.4, lna_stb 2.0 and psrr 1.0. Each run took about half the CPU time it took with eight runs
sharing the machine, so the two-core time of 100 minutes is met here while the eight-core budget
of 160 CPU-minutes is not: eight runs at a time finished in 49.9 minutes where two took 95.1.

The extracted converter
-----------------------

With the cdac and the comparator drawn, every SAR run simulates their extracted netlists, and
each cycle costs more. Short runs of the adc_dc deck from the same folder, with the cdac
netlist swapped and other runs sharing the machine (build/runs/cdac_cost), gave for the first
64 cycles: schematic cdac 97.7 s, extracted cdac 110.9 s, extracted without its 292 shorted
dummy units 110.8 s, and extracted without its 740 parasitic capacitors 97.8 s. The extracted
comparator alone is no slower (its trip-point deck took 11.6 s against 14.3 s on the
schematic). The whole adc_dc run at tt took 975 s of wall time on the extracted cells against
689 s on the schematics, both started together beside other runs (build/runs/adc_dc_extracted,
build/runs/adc_dc_schematic). Under that load the same short run of the schematic deck took
40.8 s once and 50.8 s later, so these ratios carry about 20 percent of noise.

The clean-clone CI of 38adcde ran on six cores (taskset -c 2-7) while a two-core CI of the same
commit ran on the other two. From the run folders' file times adc_dc took 1601 s a run (950 s in
the CI of 85f6336), the channel 2253 s a corner (1377 s), the model 74 s a run and the converter's
own adc_dc in signoff/adc.toml 2025 s. The two-core CI was stopped after 56 minutes, in which its
first two channel corners had taken about 48 minutes each, so it gave no usable time.

The clean-clone CI of fa691de then ran alone on all eight cores: 69.3 minutes of wall time and
488 CPU-minutes, with adc_dc at 1487 s a run (2.27 s a cycle) and the channel at 1858 s a
corner (5.3 s a cycle), against 1.45 and 3.9 s a cycle on the schematics in the CI of 85f6336.
The budget of 160 CPU-minutes is further out than before, and the two-core time was not
measured for this commit; both stay in signoff/pending.
