.subckt bias_ref VDD VSS VREF VCM VLNA IB_LNA IB_DRV

* CORE
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 24 at 25 nA
XMN2 ncore nbias nsource VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ K = 8
XMP1 nbias ncore VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.6 V
XMP2 ncore ncore VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.6 V
XRC1 nsource ncore1 VSS sky130_fd_pr__res_high_po w=0.35 l=342 $ 2.75 Mohm in all, n UT ln(8) / 26 nA
XRC2 ncore1 ncore2 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC3 ncore2 ncore3 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC4 ncore3 ncore4 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC5 ncore4 ncore5 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC6 ncore5 ncore6 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC7 ncore6 ncore7 VSS sky130_fd_pr__res_high_po w=0.35 l=342
XRC8 ncore7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=342

* START-UP
* The supply edge couples through XCS and turns XMS1 on, which pulls the PMOS gates down.
* Once nbias rises, XMS2 holds kick at VSS, so nothing flows here in operation.
XCS VDD kick sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, ten times the kick node load
XMS1 ncore kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13 units, empties kick within microseconds

* SINKS
XMO1 sink_lna nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ 4 units, 100 nA
XMO2 sink_drv nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ 4 units, 100 nA
XMC1 IB_LNA cascode sink_lna VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24
XMC2 IB_DRV cascode sink_drv VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24

* CASCODE BIAS
* Two diodes on a fifth PMOS leg. The cascode gates were on VCM, where the DAC's sampling kick
* reached IB_LNA and IB_DRV. This node has no path from VCM, and it leaves the sinks 0.22 V
* (ff_hot) to 0.32 V (ss_cold).
XMP3 cascode ncore VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMP1, 25 nA
XMK1 cascode cascode cascode_low VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMC1 at a quarter of its current
XMK2 cascode_low cascode_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, a low diode drop for the sinks

* DIVIDER
* The comparator's reference is held with TOP, so VCM's value at the release no longer matters,
* only how fast it moves then, since the array passes that slope to the driver output as a
* current. VCM therefore has no capacitor of its own and a source near 0.18 Mohm at ss_cold.
XRD1 VREF tap_1v0 VSS sky130_fd_pr__res_high_po w=0.35 l=99 $ 0.6 Mohm in all, 2 uA from VREF
XRD2 tap_1v0 tap_0v8 VSS sky130_fd_pr__res_high_po w=0.35 l=99
XRD3 tap_0v8 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=99
XRD4 VCM tap_0v4 VSS sky130_fd_pr__res_high_po w=0.35 l=99
XRD5 tap_0v4 tap_0v2 VSS sky130_fd_pr__res_high_po w=0.35 l=99
XRD6 tap_0v2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99
* VLNA carries 14 pF in EMG mode. Taken straight off the tap, it adds a slow mode that keeps
* VCM from settling after the DAC's sampling kick, so it hangs behind 2 Mohm.
XRI1 tap_0v8 isolate1 VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 2 Mohm in all
XRI2 isolate1 isolate2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRI3 isolate2 isolate3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRI4 isolate3 VLNA VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCLNA VLNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=23 m=2 $ 2.3 pF

CWIRE_NBIAS nbias VSS 20f $ wire estimate
CWIRE_NCORE ncore VSS 5f $ wire estimate
CWIRE_KICK kick VSS 5f $ wire estimate
CWIRE_CASCODE cascode VSS 20f $ wire estimate, to both cascodes
.ends
