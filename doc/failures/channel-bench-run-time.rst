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

The clean-clone CI of 60a3f01 ran on two cores of this machine (taskset -c 0,1, so signoff ran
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
