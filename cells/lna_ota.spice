.subckt lna_ota VDD VSS INP INN OUT IB MODE MODEB

* BIAS INPUT
XMbias_diode IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ two 50 nA units

* TAIL
* Every leg has its series switch, so the ECG leg sees the same drop as the EMG legs.
XMtail0 tail_leg0 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ 0.6 uA, always on
XMtail_switch0 TAIL VSS tail_leg0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy switch, held on
XMtail1 tail_leg1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ EMG leg
XMtail_switch1 TAIL MODEB tail_leg1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 tail_leg2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ EMG leg
XMtail_switch2 TAIL MODEB tail_leg2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 tail_leg3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ EMG leg
XMtail_switch3 TAIL MODEB tail_leg3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* An lvt pair, because pfet_01v8 needs VSG near 1 V at 0.3 uA and the tail has 0.8 V at ss_cold.
* Wells go to the tail, so there is no body effect on VSG. Each device is two 50 um fingers with
* the drain between them: the same area and drain diffusion as ten 10 um fingers, in a fifth of the
* extracted devices.
XMpair_p0 fold_p INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16 $ gm/ID 21 at 1.2 uA, flicker
XMpair_p1 fold_p INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16
XMpair_p2 fold_p INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16
XMpair_p3 fold_p INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16
XMpair_n0 fold_n INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16 $ gm/ID 21 at 1.2 uA, flicker
XMpair_n1 fold_n INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16
XMpair_n2 fold_n INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16
XMpair_n3 fold_n INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=101.16

* FOLDING SINKS
* Each leg is three 3.5/20 um devices in series, 60 um in all, for flicker. Legs 1 to 3 carry EMG.
* One wide device in place of seven 0.5 um rows keeps the extracted netlist short.
XMsink_p0a fold_p VBN1 sink_p0_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.35 uA per leg, VDsat 0.15 V
XMsink_p0b sink_p0_1 VBN1 sink_p0_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p0c sink_p0_2 VBN1 sink_p0_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_p0 sink_p0_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy switch, held on
XMsink_p1a fold_p VBN1 sink_p1_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p1b sink_p1_1 VBN1 sink_p1_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p1c sink_p1_2 VBN1 sink_p1_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_p1 sink_p1_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_p2a fold_p VBN1 sink_p2_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p2b sink_p2_1 VBN1 sink_p2_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p2c sink_p2_2 VBN1 sink_p2_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_p2 sink_p2_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_p3a fold_p VBN1 sink_p3_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p3b sink_p3_1 VBN1 sink_p3_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_p3c sink_p3_2 VBN1 sink_p3_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_p3 sink_p3_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_n0a fold_n VBN1 sink_n0_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.35 uA per leg, VDsat 0.15 V
XMsink_n0b sink_n0_1 VBN1 sink_n0_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n0c sink_n0_2 VBN1 sink_n0_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_n0 sink_n0_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy switch, held on
XMsink_n1a fold_n VBN1 sink_n1_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n1b sink_n1_1 VBN1 sink_n1_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n1c sink_n1_2 VBN1 sink_n1_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_n1 sink_n1_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_n2a fold_n VBN1 sink_n2_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n2b sink_n2_1 VBN1 sink_n2_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n2c sink_n2_2 VBN1 sink_n2_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_n2 sink_n2_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_n3a fold_n VBN1 sink_n3_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n3b sink_n3_1 VBN1 sink_n3_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_n3c sink_n3_2 VBN1 sink_n3_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMsink_switch_n3 sink_n3_3 MODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK REFERENCE
XMref_source VBN1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA
XMref_01 VBN1 VBN1 ref_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 20 units of a leg in series: one seventh of its current at every corner within 1.5 percent
XMref_02 ref_1 VBN1 ref_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_03 ref_2 VBN1 ref_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_04 ref_3 VBN1 ref_4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_05 ref_4 VBN1 ref_5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_06 ref_5 VBN1 ref_6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_07 ref_6 VBN1 ref_7 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_08 ref_7 VBN1 ref_8 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_09 ref_8 VBN1 ref_9 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_10 ref_9 VBN1 ref_10 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_11 ref_10 VBN1 ref_11 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_12 ref_11 VBN1 ref_12 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_13 ref_12 VBN1 ref_13 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_14 ref_13 VBN1 ref_14 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_15 ref_14 VBN1 ref_15 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_16 ref_15 VBN1 ref_16 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_17 ref_16 VBN1 ref_17 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_18 ref_17 VBN1 ref_18 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_19 ref_18 VBN1 ref_19 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_20 ref_19 VBN1 ref_20 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref_switch ref_20 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the leg switches

* NMOS CASCODE BIAS
XMvbn2_source VBN2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA
XMvbn2_0 VBN2 VBN2 vbn2_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 160 um diode, VBN2 near 1 V
XMvbn2_1 vbn2_1 VBN2 vbn2_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_2 vbn2_2 VBN2 vbn2_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_3 vbn2_3 VBN2 vbn2_4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_4 vbn2_4 VBN2 vbn2_5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_5 vbn2_5 VBN2 vbn2_6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_6 vbn2_6 VBN2 vbn2_7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbn2_7 vbn2_7 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS CASCODE BIAS
XMvbp2_sink_01 VBP2 VBN1 vbp2_sink_1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 50 nA, a copy of the sink reference
XMvbp2_sink_02 vbp2_sink_1 VBN1 vbp2_sink_2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_03 vbp2_sink_2 VBN1 vbp2_sink_3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_04 vbp2_sink_3 VBN1 vbp2_sink_4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_05 vbp2_sink_4 VBN1 vbp2_sink_5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_06 vbp2_sink_5 VBN1 vbp2_sink_6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_07 vbp2_sink_6 VBN1 vbp2_sink_7 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_08 vbp2_sink_7 VBN1 vbp2_sink_8 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_09 vbp2_sink_8 VBN1 vbp2_sink_9 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_10 vbp2_sink_9 VBN1 vbp2_sink_10 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_11 vbp2_sink_10 VBN1 vbp2_sink_11 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_12 vbp2_sink_11 VBN1 vbp2_sink_12 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_13 vbp2_sink_12 VBN1 vbp2_sink_13 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_14 vbp2_sink_13 VBN1 vbp2_sink_14 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_15 vbp2_sink_14 VBN1 vbp2_sink_15 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_16 vbp2_sink_15 VBN1 vbp2_sink_16 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_17 vbp2_sink_16 VBN1 vbp2_sink_17 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_18 vbp2_sink_17 VBN1 vbp2_sink_18 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_19 vbp2_sink_18 VBN1 vbp2_sink_19 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_20 vbp2_sink_19 VBN1 vbp2_sink_20 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMvbp2_sink_switch vbp2_sink_20 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbp2_0 VBP2 VBP2 vbp2_1 vbp2_1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 um diode, mirror VSD near 0.25 V
XMvbp2_1 vbp2_1 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODES
XMcasc_n1 mirror_in VBN2 fold_p VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12, long for output resistance
XMcasc_n2 OUT VBN2 fold_n VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12, long for output resistance
XMcasc_p1 mirror_in VBP2 mirror_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ VDsat 0.15 V
XMcasc_p2 OUT VBP2 mirror_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ VDsat 0.15 V

* PMOS MIRROR
* lvt keeps mirror_in above the NMOS cascode at ss_cold.
XMmirror_1 mirror_1 mirror_in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10 at 0.2 uA, flicker
XMmirror_2 mirror_2 mirror_in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10 at 0.2 uA, flicker

.ends lna_ota
