VLNA decoupling slows VCM settling
==================================

With VLNA's decoupling capacitor straight on its tap, a 95 fC charge step on VCM (19 mV on 5 pF,
the DAC's sampling kick) left 0.43 mV at ss_cold 23 us later, against 0.24 mV. A single pole
with the tap's 0.94 Mohm and the 5.7 pF of VCM at that corner predicts 0.22 mV. In EMG mode the
LNA parks another 12 pF on VLNA, and the residue rose to 0.93 mV.

VLNA's capacitor sits one segment from VCM. The kick charges it through that segment, and it
gives the charge back over a second, slower time constant. The larger VLNA's capacitance, the
slower and larger that tail.

VLNA now hangs behind 2 Mohm of res_high_po, and the divider is 15 percent lower in value. The
same step leaves 0.19 mV at ss_cold and 0.20 mV at ss_hot with the EMG load (14 pF on VLNA). With
only the 2.3 pF of ECG mode the residue is 0.27 mV at 23 us, but ECG samples for 187 us. The
runs were scratch transients of bias_ref at each corner with a current pulse into VCM.
