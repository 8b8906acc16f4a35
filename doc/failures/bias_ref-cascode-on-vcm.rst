Bias cascodes on VCM
====================

The cascode gates of the two 100 nA sinks (XMC1 and XMC2) sat on VCM, which cost no extra branch.
VCM is also the node from which the top plate draws its charge at the start of every sampling
phase, and after a 0.9 V step between samples it moves by up to 0.12 V at ss_cold for several
microseconds. Each such kick moved the sink drains with it, so it reached IB_LNA and IB_DRV as a
current pulse into the LNA and the driver at the conversion rate.

The cascode gates now sit on a node of their own, two diode-connected lvt NMOS on a fifth leg of
the core mirror (a copy of XMP1, 25 nA, 45 nW at tt). There is no path from VCM to it. The sinks
keep 0.22 V (ff_hot) to 0.32 V (ss_cold) of drain voltage, against 0.18 to 0.26 V on VCM, and the
output currents moved by under 2 percent (102.4 nA at tt, 83.9 nA at ss_cold). In an adc_dc
waveform dump at ss_cold the cascode node moved by under 10 uV while VCM took its 0.12 V kick.
reference_startup still settles in 206 us at the worst corner (ss_cold).
