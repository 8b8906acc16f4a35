Slow release of the bias_ref start-up
=====================================

In the first ref_startup run at tt the fast ramp took 220 us to settle within 1 percent. The
sink current reached 105.8 nA within 20 us and then crept down to its final 102.4 nA.

The start-up device XMS1 stays on while kick is above its threshold. XMS2 (W = 1 um,
L = 1 um), which empties kick once nbias rises, carried only a few nA in weak inversion, so kick
fell slowly and XMS1 leaked a few percent of extra current into the core for some 200 us.

XMS2 is now 13 units wide (W = 4 um, L = 0.5 um) and empties kick within a few microseconds. It
carries no current once kick is at VSS. The fast ramp settles in 27 to 39 us over the four
corners. Note that trapezoidal integration showed a similar false creep of the sink current at
ss_cold while every node voltage was still, so ref_startup runs with gear.
