lna loop stability, both modes
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* The loop is rebuilt here around lna_ota with the cell's own network, because OUT is the only
* node that joins the OTA to its feedback and it has no break inside the cell. The Tian probe
* (Vprobe, Iprobe) sits between the OTA output and the network.
* The pseudo-resistors sit near 1e-15 S, so gmin must be far below that. Newton steps on those
* nodes jitter by millivolts at this gmin, so vntol is relaxed to let the operating point close.
.option gmin=1e-20 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vemg mode_emg 0 {vdd}
Rsettle settle 0 10k
Rsettle_high vdd settle_high 10k

* ECG LOOP
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Vsig_ecg sig_p_ecg 0 dc 0.3 $ 300 mV electrode offset
Relectrode_p_ecg sig_p_ecg inp_ecg 51k
Celectrode_p_ecg sig_p_ecg inp_ecg 47n
Relectrode_n_ecg 0 inn_ecg 51k
Celectrode_n_ecg 0 inn_ecg 47n
XMmode_p_ecg modeb_ecg 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n_ecg modeb_ecg 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xota_ecg vdd 0 amp_p_ecg amp_n_ecg ota_ecg ib_lna_ecg 0 modeb_ecg lna_ota
Vprobe_ecg ota_ecg out_ecg dc 0 ac 0
Iprobe_ecg 0 ota_ecg dc 0 ac 0
XC1p_ecg amp_p_ecg inp_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC1n_ecg amp_n_ecg inn_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC2n_ecg amp_n_ecg out_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p_ecg amp_p_ecg vlna_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xpseudo_n_ecg out_ecg amp_n_ecg lna_pseudores
Xpseudo_p_ecg vlna_ecg amp_p_ecg lna_pseudores
XCload_ecg out_ecg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10
XCload_ecg_ecg load_ecg_ecg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12
XMload_n_ecg load_ecg_ecg modeb_ecg out_ecg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_p_ecg load_ecg_ecg 0 out_ecg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n_ecg load_ecg_ecg 0 vlna_ecg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_p_ecg load_ecg_ecg modeb_ecg vlna_ecg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_amp_p_ecg amp_p_ecg 0 20f $ wire estimate
Cwire_amp_n_ecg amp_n_ecg 0 20f $ wire estimate
Cwire_out_ecg out_ecg 0 50f $ wire estimate
Cwire_load_ecg load_ecg_ecg 0 20f $ wire estimate
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* EMG LOOP
Xbias_emg vdd 0 vref vcm_emg vlna_emg ib_lna_emg ib_drv_emg bias_ref
Vsig_emg sig_p_emg 0 dc 0.3 $ 300 mV electrode offset
Relectrode_p_emg sig_p_emg inp_emg 51k
Celectrode_p_emg sig_p_emg inp_emg 47n
Relectrode_n_emg 0 inn_emg 51k
Celectrode_n_emg 0 inn_emg 47n
XMmode_p_emg modeb_emg mode_emg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n_emg modeb_emg mode_emg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xota_emg vdd 0 amp_p_emg amp_n_emg ota_emg ib_lna_emg mode_emg modeb_emg lna_ota
Vprobe_emg ota_emg out_emg dc 0 ac 0
Iprobe_emg 0 ota_emg dc 0 ac 0
XC1p_emg amp_p_emg inp_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC1n_emg amp_n_emg inn_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC2n_emg amp_n_emg out_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p_emg amp_p_emg vlna_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xpseudo_n_emg out_emg amp_n_emg lna_pseudores
Xpseudo_p_emg vlna_emg amp_p_emg lna_pseudores
XCload_emg out_emg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10
XCload_ecg_emg load_ecg_emg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12
XMload_n_emg load_ecg_emg modeb_emg out_emg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_p_emg load_ecg_emg mode_emg out_emg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n_emg load_ecg_emg mode_emg vlna_emg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_p_emg load_ecg_emg modeb_emg vlna_emg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_amp_p_emg amp_p_emg 0 20f $ wire estimate
Cwire_amp_n_emg amp_n_emg 0 20f $ wire estimate
Cwire_out_emg out_emg 0 50f $ wire estimate
Cwire_load_emg load_ecg_emg 0 20f $ wire estimate
Xdriver_emg vdd 0 out_emg adc_emg ib_drv_emg adc_driver

* SETTLE LOOP, MODE LOW
* SETTLE is high, so the gate runs the OTA with the ECG bias and load, and the loop closes
* through the inverting switch path.
Xbias_settle_ecg vdd 0 vref vcm_settle_ecg vlna_settle_ecg ib_lna_settle_ecg ib_drv_settle_ecg bias_ref
Vsig_settle_ecg sig_p_settle_ecg 0 dc 0.3 $ 300 mV electrode offset
Relectrode_p_settle_ecg sig_p_settle_ecg inp_settle_ecg 51k
Celectrode_p_settle_ecg sig_p_settle_ecg inp_settle_ecg 47n
Relectrode_n_settle_ecg 0 inn_settle_ecg 51k
Celectrode_n_settle_ecg 0 inn_settle_ecg 47n
XMmode_p_settle_ecg modeb_settle_ecg 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n_settle_ecg modeb_settle_ecg 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsettle_inv_p_settle_ecg settleb_settle_ecg settle_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsettle_inv_n_settle_ecg settleb_settle_ecg settle_high 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_nor_p1_settle_ecg run_nor_settle_ecg modeb_settle_ecg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_nor_p2_settle_ecg run_settle_ecg settle_high run_nor_settle_ecg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_nor_n1_settle_ecg run_settle_ecg modeb_settle_ecg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_nor_n2_settle_ecg run_settle_ecg settle_high 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_inv_p_settle_ecg runb_settle_ecg run_settle_ecg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_inv_n_settle_ecg runb_settle_ecg run_settle_ecg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xota_settle_ecg vdd 0 amp_p_settle_ecg amp_n_settle_ecg ota_settle_ecg ib_lna_settle_ecg run_settle_ecg runb_settle_ecg lna_ota
Vprobe_settle_ecg ota_settle_ecg out_settle_ecg dc 0 ac 0
Iprobe_settle_ecg 0 ota_settle_ecg dc 0 ac 0
XC1p_settle_ecg amp_p_settle_ecg inp_settle_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC1n_settle_ecg amp_n_settle_ecg inn_settle_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC2n_settle_ecg amp_n_settle_ecg out_settle_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p_settle_ecg amp_p_settle_ecg vlna_settle_ecg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xpseudo_n_settle_ecg out_settle_ecg amp_n_settle_ecg lna_pseudores
Xpseudo_p_settle_ecg vlna_settle_ecg amp_p_settle_ecg lna_pseudores
XMsettle_n_in_settle_ecg amp_n_settle_ecg settleb_settle_ecg tee_n_settle_ecg tee_n_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsettle_n_out_settle_ecg tee_n_settle_ecg settleb_settle_ecg out_settle_ecg tee_n_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsettle_n_hold_settle_ecg tee_n_settle_ecg settle_high vlna_settle_ecg tee_n_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettle_p_in_settle_ecg amp_p_settle_ecg settleb_settle_ecg tee_p_settle_ecg tee_p_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsettle_p_out_settle_ecg tee_p_settle_ecg settleb_settle_ecg vlna_settle_ecg tee_p_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsettle_p_hold_settle_ecg tee_p_settle_ecg settle_high vlna_settle_ecg tee_p_settle_ecg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCload_settle_ecg out_settle_ecg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10
XCload_ecg_settle_ecg load_ecg_settle_ecg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12
XMload_n_settle_ecg load_ecg_settle_ecg runb_settle_ecg out_settle_ecg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_p_settle_ecg load_ecg_settle_ecg run_settle_ecg out_settle_ecg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n_settle_ecg load_ecg_settle_ecg run_settle_ecg vlna_settle_ecg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_p_settle_ecg load_ecg_settle_ecg runb_settle_ecg vlna_settle_ecg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_amp_p_settle_ecg amp_p_settle_ecg 0 20f $ wire estimate
Cwire_amp_n_settle_ecg amp_n_settle_ecg 0 20f $ wire estimate
Cwire_out_settle_ecg out_settle_ecg 0 50f $ wire estimate
Cwire_load_settle_ecg load_ecg_settle_ecg 0 20f $ wire estimate
Cwire_tee_n_settle_ecg tee_n_settle_ecg 0 5f $ wire estimate
Cwire_tee_p_settle_ecg tee_p_settle_ecg 0 5f $ wire estimate
Xdriver_settle_ecg vdd 0 out_settle_ecg adc_settle_ecg ib_drv_settle_ecg adc_driver

* SETTLE LOOP, MODE HIGH
* SETTLE is high, so the gate runs the OTA with the ECG bias and load, and the loop closes
* through the inverting switch path.
Xbias_settle_emg vdd 0 vref vcm_settle_emg vlna_settle_emg ib_lna_settle_emg ib_drv_settle_emg bias_ref
Vsig_settle_emg sig_p_settle_emg 0 dc 0.3 $ 300 mV electrode offset
Relectrode_p_settle_emg sig_p_settle_emg inp_settle_emg 51k
Celectrode_p_settle_emg sig_p_settle_emg inp_settle_emg 47n
Relectrode_n_settle_emg 0 inn_settle_emg 51k
Celectrode_n_settle_emg 0 inn_settle_emg 47n
XMmode_p_settle_emg modeb_settle_emg mode_emg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmode_n_settle_emg modeb_settle_emg mode_emg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsettle_inv_p_settle_emg settleb_settle_emg settle_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsettle_inv_n_settle_emg settleb_settle_emg settle_high 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_nor_p1_settle_emg run_nor_settle_emg modeb_settle_emg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_nor_p2_settle_emg run_settle_emg settle_high run_nor_settle_emg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_nor_n1_settle_emg run_settle_emg modeb_settle_emg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_nor_n2_settle_emg run_settle_emg settle_high 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_inv_p_settle_emg runb_settle_emg run_settle_emg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_inv_n_settle_emg runb_settle_emg run_settle_emg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xota_settle_emg vdd 0 amp_p_settle_emg amp_n_settle_emg ota_settle_emg ib_lna_settle_emg run_settle_emg runb_settle_emg lna_ota
Vprobe_settle_emg ota_settle_emg out_settle_emg dc 0 ac 0
Iprobe_settle_emg 0 ota_settle_emg dc 0 ac 0
XC1p_settle_emg amp_p_settle_emg inp_settle_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC1n_settle_emg amp_n_settle_emg inn_settle_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
XC2n_settle_emg amp_n_settle_emg out_settle_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p_settle_emg amp_p_settle_emg vlna_settle_emg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xpseudo_n_settle_emg out_settle_emg amp_n_settle_emg lna_pseudores
Xpseudo_p_settle_emg vlna_settle_emg amp_p_settle_emg lna_pseudores
XMsettle_n_in_settle_emg amp_n_settle_emg settleb_settle_emg tee_n_settle_emg tee_n_settle_emg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsettle_n_out_settle_emg tee_n_settle_emg settleb_settle_emg out_settle_emg tee_n_settle_emg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsettle_n_hold_settle_emg tee_n_settle_emg settle_high vlna_settle_emg tee_n_settle_emg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettle_p_in_settle_emg amp_p_settle_emg settleb_settle_emg tee_p_settle_emg tee_p_settle_emg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsettle_p_out_settle_emg tee_p_settle_emg settleb_settle_emg vlna_settle_emg tee_p_settle_emg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsettle_p_hold_settle_emg tee_p_settle_emg settle_high vlna_settle_emg tee_p_settle_emg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCload_settle_emg out_settle_emg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10
XCload_ecg_settle_emg load_ecg_settle_emg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=12
XMload_n_settle_emg load_ecg_settle_emg runb_settle_emg out_settle_emg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_p_settle_emg load_ecg_settle_emg run_settle_emg out_settle_emg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark_n_settle_emg load_ecg_settle_emg run_settle_emg vlna_settle_emg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_p_settle_emg load_ecg_settle_emg runb_settle_emg vlna_settle_emg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_amp_p_settle_emg amp_p_settle_emg 0 20f $ wire estimate
Cwire_amp_n_settle_emg amp_n_settle_emg 0 20f $ wire estimate
Cwire_out_settle_emg out_settle_emg 0 50f $ wire estimate
Cwire_load_settle_emg load_ecg_settle_emg 0 20f $ wire estimate
Cwire_tee_n_settle_emg tee_n_settle_emg 0 5f $ wire estimate
Cwire_tee_p_settle_emg tee_p_settle_emg 0 5f $ wire estimate
Xdriver_settle_emg vdd 0 out_settle_emg adc_settle_emg ib_drv_settle_emg adc_driver

* CELL INSTANCES
* The cell itself runs beside each loop, and its OUT level is compared with the rebuilt loop's.
Xlna_ecg vdd 0 inp_ecg inn_ecg cell_out_ecg vlna_ecg ib_cell_ecg 0 settle lna
Xlna_emg vdd 0 inp_emg inn_emg cell_out_emg vlna_emg ib_cell_emg mode_emg settle lna
Xbias_cell_ecg vdd 0 vref vcm_cell_ecg vlna_cell_ecg ib_cell_ecg ib_drv_cell_ecg bias_ref
Xbias_cell_emg vdd 0 vref vcm_cell_emg vlna_cell_emg ib_cell_emg ib_drv_cell_emg bias_ref
Xlna_settle_ecg vdd 0 inp_settle_ecg inn_settle_ecg cell_out_settle_ecg vlna_settle_ecg ib_cell_settle_ecg 0 settle_high lna
Xlna_settle_emg vdd 0 inp_settle_emg inn_settle_emg cell_out_settle_emg vlna_settle_emg ib_cell_settle_emg mode_emg settle_high lna
Xbias_cell_settle_ecg vdd 0 vref vcm_cell_settle_ecg vlna_cell_settle_ecg ib_cell_settle_ecg ib_drv_cell_settle_ecg bias_ref
Xbias_cell_settle_emg vdd 0 vref vcm_cell_settle_emg vlna_cell_settle_emg ib_cell_settle_emg ib_drv_cell_settle_emg bias_ref

.control
set num_threads=1
save cell_out_ecg cell_out_emg out_ecg out_emg ota_ecg ota_emg vprobe_ecg#branch vprobe_emg#branch vlna_ecg vlna_emg amp_p_ecg amp_p_emg
+ cell_out_settle_ecg cell_out_settle_emg out_settle_ecg out_settle_emg ota_settle_ecg ota_settle_emg
+ vprobe_settle_ecg#branch vprobe_settle_emg#branch

* OPERATING POINT
* Below about 1e-16 S (the stacks at 0 C) Newton cannot close at this gmin, and ngspice then
* falls back to a slow transient operating point that leaves the inputs far from VLNA. Cold runs
* therefore start at the default gmin, and the check below retries there whenever the inputs
* miss VLNA. The default only adds conductance across the stacks, so f_L is then an upper bound.
set gmin_used = 1e-20
if $temp < 20
  set gmin_used = 1e-12
  option gmin=1e-12
end
op
if abs(v(amp_p_ecg) - v(vlna_ecg)) > 0.02 or abs(v(amp_p_emg) - v(vlna_emg)) > 0.02
  set gmin_used = 1e-12
  option gmin=1e-12
  op
  if abs(v(amp_p_ecg) - v(vlna_ecg)) > 0.02 or abs(v(amp_p_emg) - v(vlna_emg)) > 0.02
    echo "operating point failed"
    quit 1
  end
end

let replica_ecg_mv = 1000*(v(out_ecg) - v(cell_out_ecg))
let replica_emg_mv = 1000*(v(out_emg) - v(cell_out_emg))
set replica_ecg = "$&replica_ecg_mv"
set replica_emg = "$&replica_emg_mv"
let replica_settle_ecg_mv = 1000*(v(out_settle_ecg) - v(cell_out_settle_ecg))
let replica_settle_emg_mv = 1000*(v(out_settle_emg) - v(cell_out_settle_emg))
set replica_settle_ecg = "$&replica_settle_ecg_mv"
set replica_settle_emg = "$&replica_settle_emg_mv"

* VOLTAGE INJECTION
alter vprobe_ecg acmag=1
alter vprobe_emg acmag=1
alter vprobe_settle_ecg acmag=1
alter vprobe_settle_emg acmag=1
ac dec 20 1 1e7

* CURRENT INJECTION
alter vprobe_ecg acmag=0
alter vprobe_emg acmag=0
alter vprobe_settle_ecg acmag=0
alter vprobe_settle_emg acmag=0
alter iprobe_ecg acmag=1
alter iprobe_emg acmag=1
alter iprobe_settle_ecg acmag=1
alter iprobe_settle_emg acmag=1
ac dec 20 1 1e7

* LOOP GAIN
let d_ecg = ac1.i(vprobe_ecg)*ac2.v(ota_ecg) - ac1.v(ota_ecg)*ac2.i(vprobe_ecg)
let d_emg = ac1.i(vprobe_emg)*ac2.v(ota_emg) - ac1.v(ota_emg)*ac2.i(vprobe_emg)
let loop_ecg = -1/(1 - 1/(2*d_ecg + ac1.v(ota_ecg) + ac2.i(vprobe_ecg)))
let loop_emg = -1/(1 - 1/(2*d_emg + ac1.v(ota_emg) + ac2.i(vprobe_emg)))
let mag_ecg = db(loop_ecg)
let mag_emg = db(loop_emg)
let phase_ecg = 180/pi*cph(loop_ecg)
let phase_emg = 180/pi*cph(loop_emg)
meas ac crossing_ecg when mag_ecg=0 fall=1
meas ac crossing_emg when mag_emg=0 fall=1
meas ac phase_at_ecg find phase_ecg when mag_ecg=0 fall=1
meas ac phase_at_emg find phase_emg when mag_emg=0 fall=1
meas ac loop_dc_ecg find mag_ecg at=10
meas ac loop_dc_emg find mag_emg at=10
foreach loop settle_ecg settle_emg
  let d_{$loop} = ac1.i(vprobe_{$loop})*ac2.v(ota_{$loop}) - ac1.v(ota_{$loop})*ac2.i(vprobe_{$loop})
  let loop_{$loop} = -1/(1 - 1/(2*d_{$loop} + ac1.v(ota_{$loop}) + ac2.i(vprobe_{$loop})))
  let mag_{$loop} = db(loop_{$loop})
  let phase_{$loop} = 180/pi*cph(loop_{$loop})
  meas ac crossing_{$loop} when mag_{$loop}=0 fall=1
  meas ac phase_at_{$loop} find phase_{$loop} when mag_{$loop}=0 fall=1
end

* FIGURES
let pm_ecg_deg = 180 + phase_at_ecg
let pm_emg_deg = 180 + phase_at_emg
if crossing_ecg > 10 and crossing_emg > 10
  echo "pm_ecg_deg = $&pm_ecg_deg"
  echo "pm_emg_deg = $&pm_emg_deg"
  echo "phase_margin_deg = $&pm_ecg_deg"
  echo "phase_margin_deg = $&pm_emg_deg"
  echo "crossing_ecg_hz = $&crossing_ecg"
  echo "replica_offset_ecg_mv = $replica_ecg"
  echo "replica_offset_emg_mv = $replica_emg"
  echo "* operating point solved at gmin $gmin_used"
  echo "crossing_emg_hz = $&crossing_emg"
end

* SETTLE HIGH
* The crossing must lie well above the band, where only a loop closed through the switches
* can put it.
let pm_settle_ecg_deg = 180 + phase_at_settle_ecg
let pm_settle_emg_deg = 180 + phase_at_settle_emg
if crossing_settle_ecg > 1e3 and crossing_settle_emg > 1e3
  echo "settle_margin_deg = $&pm_settle_ecg_deg"
  echo "settle_margin_deg = $&pm_settle_emg_deg"
  echo "settle_margin_ecg_deg = $&pm_settle_ecg_deg"
  echo "settle_margin_emg_deg = $&pm_settle_emg_deg"
  echo "crossing_settle_ecg_hz = $&crossing_settle_ecg"
  echo "crossing_settle_emg_hz = $&crossing_settle_emg"
  echo "replica_offset_settle_ecg_mv = $replica_settle_ecg"
  echo "replica_offset_settle_emg_mv = $replica_settle_emg"
end
quit 0
.endc
.end
