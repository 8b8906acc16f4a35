Comparator kickback on a soft MSB bottom plate
==============================================

At ff_hot the first-cut adc_dc run read an endpoint deviation of 1.87 LSB at 16 kHz and 1.33 LSB
at 128 kHz. The deviation had a step of about 1.8 LSB where B9 turns on (between 0.57 and 0.63 V)
and a smaller one where B8 turns on, and the 16 kHz figure was taken to be leakage while TOP
floats for 0.69 ms.

It was not leakage. The codes of the two rates were the same within one code at every level, and
the step stood in both. The 128 kHz figure was lower only because its 0.15 V endpoint read one
code lower, which tilts the endpoint line. We checked the leakage directly:

- A DC sweep of the top switch, the comparator input and the array at ff_hot drew 0.67 pA from
  TOP at 0.6 V, most of it gmin across the switch's drain junction.
- In a waveform dump of the 16 kHz frames TOP drifts by about 0.14 mV per ms at 0.6 V, which is
  0.1 LSB over a whole conversion, the same for every code.
- TOP's voltage at the end of each conversion, against the charge that ideal unit weights give
  for its code and sampled input, was within 0.05 LSB for all sixteen levels.

The charge on TOP was therefore right, and the error lay in the comparison. The threshold read
from the last decisions moved by up to 2 mV between frames, and the comparator's kick on TOP at
the clock edge was 0.36 mV with B9 off and 0.85 mV with B9 on. For the few ns of the decision a
bottom plate follows TOP through its capacitor, and it is held only by its switch. A bottom plate
at VSS sits behind one minimum NMOS pair, while one at VREF sits behind two minimum PMOS in series
with 1.2 V of gate drive, several times the resistance. Which of the two holds the 2.5 pF of B9
changes how far TOP moves under the kick, so the threshold changes with the code. At ff_hot the
comparator is fastest and the difference is largest.

The two PMOS of every bottom-plate driver are now 2 um wide, near the resistance of the VSS path.
With the held comparator reference of adc-first-conversion, the deviation at ff_hot fell from
1.87 to 1.4 LSB and at tt from 1.33 to 1.2 LSB, the same at both clock rates. Most of what is left
is the quantisation of sixteen single conversions, which alone can read up to 1 LSB against the
endpoint line.
