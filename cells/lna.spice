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

.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE

* MODE INVERTER
XMmode_p MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SETTLE RELEASE DELAY
* When SETTLE falls the bias returns to MODE at once, but the switches and the ECG load stay on
* until a 3 nA ramp trips the inverter, about 1.7 ms later. The OTA needs some 0.3 ms to
* recover from a change from ECG to EMG bias, and once the switches are open any change of its
* offset reaches OUT times 101. The loop closed through the switches absorbs it instead. The
* longer hold also lets the electrode's own 2.4 ms recovery, which C1 loads while the switches
* are on, finish before they open. While SETTLE is high the ramp is held low.
XMdelay_source_a settle_ramp IB delay_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 nA, seven long devices in series
XMdelay_source_b delay_1 IB delay_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_source_c delay_2 IB delay_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_source_d delay_3 IB delay_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_source_e delay_4 IB delay_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_source_f delay_5 IB delay_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_source_g delay_6 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdelay_reset settle_ramp SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the snap device
XCdelay settle_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.3 pF
XMdelay_inv_p settle_switch settle_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay_inv_n settle_switch settle_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Once the inverter trips, this device pulls the ramp to VDD, so the inverter crosses once and
* cleanly. The reset device overrides it.
XMdelay_snap settle_ramp settle_switch VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls up in well under a microsecond

* SETTLE INVERTER
* The switches turn off on a slow ramp, 4 nA into 1.8 pF, about 0.2 ms through their threshold,
* so the loop takes up their channel charge while they still conduct. Edges of a few
* microseconds, near the loop's own time constant, split the charge worst of all.
XMoff_source_a settle_off IB off_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, as the delay
XMoff_source_b off_1 IB off_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_source_c off_2 IB off_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_source_d off_3 IB off_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_source_e off_4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_cap_a VSS settle_switch_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gates as a 1.8 pF capacitor
XMoff_cap_b VSS settle_switch_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsettle_inv_p settle_switch_b settle_switch settle_off VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsettle_inv_n settle_switch_b settle_switch VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD GATE
* The hold devices must not turn on before the series devices are off, or the tee joins OUT to
* VLNA and the OTA's offset drives current into VLNA's 2 Mohm while amp_p still follows it. This
* skewed inverter trips on settle_switch_b at 1.0 V (ss_cold) to 1.56 V (ff_hot), where the series
* devices are above 10 Gohm at every corner.
XMhold_inv_p settle_hold settle_switch_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, so the trip follows the switches' threshold, and 1 um long because 0.35 um leaks 0.66 uA at ff_hot
XMhold_inv_n settle_hold settle_switch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for a trip near 0.8 VDD

* MODE GATES
* While SETTLE is high the OTA runs with the ECG bias and load whatever MODE says, because the
* EMG loop closed through the settle switches has too little phase margin. The load follows the
* hold gate, so it stays at 22 pF until the switches are open, and C_L's park switches charge
* VLNA only once amp_p no longer follows it.
XMrun_nor_p1 run_nor MODEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MODE and not SETTLE
XMrun_nor_p2 mode_run SETTLE run_nor VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_nor_n1 mode_run MODEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_nor_n2 mode_run SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_inv_p mode_run_b mode_run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_inv_n mode_run_b mode_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_load_nor_p1 load_nor MODEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MODE and not the delayed SETTLE
XMrun_load_nor_p2 load_run settle_hold load_nor VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_load_nor_n1 load_run MODEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_load_nor_n2 load_run settle_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_load_inv_p load_run_b load_run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_load_inv_n load_run_b load_run VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* AMPLIFIER
Xota VDD VSS amp_p amp_n OUT IB mode_run mode_run_b lna_ota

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

* SETTLE SWITCHES
* Each path is a T, so no junction bridges C2 while the switches are open. The inner device's
* junction leaks from the input node to the tee, which the hold device keeps at VLNA. All six are
* pfet_01v8_lvt with the well on the tee. Their junctions then sit at zero bias and carry no DC
* current into the input nodes, and the lvt junction conducts a fifth of the pfet_01v8 one.
XMsettle_n_in amp_n settle_switch_b tee_n tee_n sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, for junction noise and injection
XMsettle_n_out tee_n settle_switch_b OUT tee_n sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ path 23 kohm at ss_cold, pole near 330 kHz
XMsettle_n_hold tee_n settle_hold VLNA tee_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only junction current
XMsettle_p_in amp_p settle_switch_b tee_p tee_p sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the inverting side, so injection is common mode
XMsettle_p_out tee_p settle_switch_b VLNA tee_p sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsettle_p_hold tee_p settle_hold VLNA tee_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOAD
XCload OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10 $ 10 pF, EMG
XCload_ecg load_ecg VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12 $ 12 pF more in ECG

* LOAD SWITCHES
* The ECG capacitor rests at VLNA in EMG, so a mode change moves little charge onto OUT.
XMload_n load_ecg load_run_b OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, ECG
XMload_p load_ecg load_run OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n load_ecg load_run VLNA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, EMG
XMpark_p load_ecg load_run_b VLNA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna
