First conversion after a large step
===================================

adc_dc now converts, at 128 kHz, the frame that samples each new level and compares its code with
the settled code of the same level in the next frame. On the first-cut converter the worst
difference over the steps of 0.5 V or more was 3 LSB at tt and 1 LSB at ff_hot.

The top plate draws the array's capacitance times the input step from VCM while it samples, and
the comparator compared TOP with VCM itself. VCM was still moving when SAMPLE_TOP fell and went
on moving while the bits were decided, so early and late bits saw different references.

Held reference
--------------

The comparator's reference is now TOP_REF, a copy of the top plate's 1228 units and wire load,
sampled from VCM through a copy of the top switch on the same STOP. Both inputs hold the VCM of
the same instant, the switches' injection and leakage match, and the comparator's kickback lands
on equal capacitances. After this change the codes of every level were the same at 16 kHz and
128 kHz at all four corners. The first conversion read within 1 LSB at tt and 0 LSB at ff_hot,
but 6 LSB at ss_cold and 3 LSB at ss_hot.

Driver settling
---------------

A waveform dump at ss_cold showed the driver output 3.4 mV short of its final value when
SAMPLE_TOP fell, 22 us after a 0.9 V step. The driver slews at about 0.11 V/us, and its last
millivolts follow VCM's recovery. While TOP is tied to VCM, the array passes VCM's slope to the
driver output as a current (6 pF times 4 mV/us is 25 nA at the release), and the driver's
closed-loop output resistance is near 1/gm, about 110 kohm. We tried, at ss_cold unless noted:

=====================================  ================  ============================
change                                 first conversion  endpoint deviation
=====================================  ================  ============================
held reference only                    6 LSB (ss_hot 3)  0.8 LSB
VCM capacitor removed, divider 1 Mohm  6 LSB             0.8 LSB
divider 0.6 Mohm, VCM capacitor kept   3 LSB             1.0 LSB
divider 0.6 Mohm, no VCM capacitor     3 LSB (ss_hot 1)  1.0 LSB (ss_hot 1.4)
as above, driver tail 1.5 uA           2 LSB (tt 0)      0.8 LSB (tt 0.8)
as above, driver tail 2 uA             1 LSB (ss_hot 1)  0.87 LSB, but 2.33 at ff_hot
=====================================  ================  ============================

With the held reference VCM's value at the release does not matter, so its capacitor only
slowed the recovery and was removed. The 0.6 Mohm divider costs 0.96 uW more from VREF. A 2 uA
tail met the first-conversion row at every corner but raised the endpoint deviation at ff_hot to
2.33 LSB and at ss_hot to 1.93 LSB, so the driver keeps 1.5 uA.

Tracking gates and driver mirror
--------------------------------

A scratch run of the converter at 128 kHz that read the driver output at each fall of SAMPLE_TOP
showed that, with the 1.5 uA tail, the driver was at most 0.45 mV short at ss_cold (0.2 mV at
ss_hot and under 0.05 mV at tt and ff_hot). The 2 LSB left at ss_cold came from the bottom plates,
whose tracking gates had a dead band near 0.85 V (see the note on the bottom-plate tracking dead
band). The gates are now lvt devices. With the new gates and the old driver, the same scratch
run at ss_cold read every first conversion within 1 LSB of its settled code, and the driver's
shortfall after the 0.33 to 0.87 V step fell from 0.45 to 0.09 mV, since the lagging plates had
also been drawing current from it. In the same change the driver's NMOS mirror became 32/4 um
to cure the endpoint deviation at ff_hot (see the note on the endpoint deviation at ff_hot), which
leaves its current and settling as they were.

=============================================  ===================================  ========================  ==============
change                                         first conversion                     endpoint deviation        run
=============================================  ===================================  ========================  ==============
divider 0.6 Mohm, driver tail 1.5 uA (before)  tt 1, ss_cold 2, ss_hot 1, ff_hot 0  0.8 to 0.93, ff_hot 2.2   build/adc/base
lvt tracking gates, mirror 32/4 um             tt 0, ss_cold 1, ss_hot 0, ff_hot 0  0.67 to 1.0, ff_hot 1.33  build/adc/att1
=============================================  ===================================  ========================  ==============

The endpoint deviations are those of both clock rates.
