SAR bits cleared on the sampling edge
=====================================

A waveform dump of an early adc_dc run at 128 kHz showed TOP falling to 0.3 V and then rising to
0.91 V within 10 ns of each sampling edge, and the driver output dipping by 84 mV. In one frame
TOP reached -0.32 V, which forward-biases the top switch's drain junction.

The controller cleared B on the same falling edge that raised SAMPLE_IN. A bit that dropped
before SAMPLE_IN reached the CDAC's phase gates turned on its VSS switch for a few ns, so up to
1000 units of bottom plate fell from VREF toward VSS. TOP still floated and followed them down,
and once the bottom plates met IN the driver had to return their whole charge.

sar_ctrl now clears B at the edge that starts cycle 1, when the bottom plates already follow IN,
so B never changes on an edge where the CDAC is still converting.
