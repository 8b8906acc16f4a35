Bottom-plate tracking dead band at 1.6 V
========================================

At ss_cold the first conversion after the steps 0.33 to 0.87 V and 0.39 to 0.81 V read 2 LSB
below the settled code, while the steps of 0.9 V read within 1 LSB. The driver output at the fall
of SAMPLE_TOP was only 0.45 mV short of its settled value in those frames, but the residue on TOP
after the MSB trial differed from the settled frame's by 1.6 mV. The charge sampled on the top
plate was therefore wrong by more than the driver's shortfall.

Every bottom plate tracks IN through a gate of a minimum nfet_01v8 and a minimum pfet_01v8. With
the PMOS well on VDD both devices carry their body effect, and at 1.6 V and 0 C their thresholds
add up to nearly the supply. A .dc sweep of one gate gives 41 kohm at worst at tt, 186 kohm at
ss_hot and 1.1 Mohm at 0.81 V at ss_cold. The MSB plate (2.5 pF) then settles with a time
constant near 3 us, so it still lags the driver's last approach when TOP is released. The error
is largest between 0.8 and 0.9 V, where both halves of the gate are weakest.

The tracking gates are now nfet_01v8_lvt (1/0.15 um) and pfet_01v8_lvt (1/0.35 um). The worst
resistance is 22 kohm at ss_cold, 16 kohm at ss_hot and 7 kohm at tt, which gives the MSB plate a
time constant near 55 ns. Their injection lands on bottom plates that the bit drivers take over, so
it does not reach TOP.
