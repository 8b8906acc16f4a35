.include lna_ota.spice
.include lna_pseudores.spice

* TEN INPUT UNITS
.subckt lna_c1_units10 TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lna_c1_units10

.subckt lna VDD VSS INP INN OUT VLNA IB MODE

* MODE INVERTER
XMmode_p MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* AMPLIFIER
Xota VDD VSS amp_p amp_n OUT IB MODE MODEB lna_ota

* INPUT CAPACITORS
* C1 is 100 separate units per side, so the gain ratio carries its own mismatch.
XC1p0 amp_p INP lna_c1_units10 $ 0.21 pF unit, so the pair's 1.6 pF costs 8 percent of beta
XC1p1 amp_p INP lna_c1_units10
XC1p2 amp_p INP lna_c1_units10
XC1p3 amp_p INP lna_c1_units10
XC1p4 amp_p INP lna_c1_units10
XC1p5 amp_p INP lna_c1_units10
XC1p6 amp_p INP lna_c1_units10
XC1p7 amp_p INP lna_c1_units10
XC1p8 amp_p INP lna_c1_units10
XC1p9 amp_p INP lna_c1_units10
XC1n0 amp_n INN lna_c1_units10
XC1n1 amp_n INN lna_c1_units10
XC1n2 amp_n INN lna_c1_units10
XC1n3 amp_n INN lna_c1_units10
XC1n4 amp_n INN lna_c1_units10
XC1n5 amp_n INN lna_c1_units10
XC1n6 amp_n INN lna_c1_units10
XC1n7 amp_n INN lna_c1_units10
XC1n8 amp_n INN lna_c1_units10
XC1n9 amp_n INN lna_c1_units10

* FEEDBACK CAPACITORS
XC2n amp_n OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one unit, gain 100
XC2p amp_p VLNA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches the inverting side

* PSEUDO-RESISTORS
Xpseudo_n OUT amp_n lna_pseudores
Xpseudo_p VLNA amp_p lna_pseudores

* LOAD
XCload OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10 $ 10 pF, EMG
XCload_ecg load_ecg VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12 $ 12 pF more in ECG

* LOAD SWITCHES
* The ECG capacitor rests at VLNA in EMG, so a mode change moves little charge onto OUT.
XMload_n load_ecg MODEB OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, ECG
XMload_p load_ecg MODE OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n load_ecg MODE VLNA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, EMG
XMpark_p load_ecg MODEB VLNA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna
