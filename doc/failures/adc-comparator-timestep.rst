Comparator decisions set by the time step
=========================================

A scratch transient of the comparator alone, with INN at 0.6 V and INP stepped from -5 to
+5 mV in 1 MHz clock cycles, gave alternating decisions (1, 0, 1, ...) at -2, -1 and +1 mV at tt.
It looked like hysteresis of about 2 mV, which is two LSB at TOP.

The pattern went away with a 0.1 ns step limit and came back with a 10 ns limit, so it was the
simulator, not the latch. The StrongARM regenerates within a few ns of the clock edge, and
ngspice's default truncation tolerance (trtol 7) let the step grow through the regeneration
while the differential signal was still below the error it allowed.

The adc_dc bench sets trtol to 1. The same test then resolves 1 mV in every cycle at tt,
ss_cold and ff_hot with a 100 ns step limit, and costs about 15 percent in run time.
