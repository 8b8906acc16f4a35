lna loop stability, broken at the OTA output inside the cell, both modes and with SETTLE high
.include lna_loop.spice

* The loop is opened inside whatever lna netlist the run supplies (schematic or extracted), at
* the output of the OTA, with the Tian probe (Vprobe, Iprobe) between the OTA and everything
* else on OUT. The margins are read at crossings from hundreds of hertz up, where gmin at 1e-12 S
* across a stack (a pole near 10 mHz on the 21 pF input node) changes nothing, so every corner
* solves at that gmin. At 1e-20 S, as the band decks need, these operating points closed only by
* true gmin stepping, eight minutes at tt, and gave margins within 0.02 deg of these.
.option gmin=1e-12 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Rhigh vdd level_high 10k
Rlow 0 level_low 10k

* ECG LOOP
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Vsig_ecg sig_p_ecg 0 dc 0.3 $ 300 mV electrode offset
Relectrode_p_ecg sig_p_ecg inp_ecg 51k
Celectrode_p_ecg sig_p_ecg inp_ecg 47n
Relectrode_n_ecg 0 inn_ecg 51k
Celectrode_n_ecg 0 inn_ecg 47n
Xlna_ecg vdd 0 inp_ecg inn_ecg out_ecg vlna_ecg ib_lna_ecg level_low level_low ota_ecg lna_loop
Vprobe_ecg ota_ecg out_ecg dc 0 ac 0
Iprobe_ecg 0 ota_ecg dc 0 ac 0
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* EMG LOOP
Xbias_emg vdd 0 vref vcm_emg vlna_emg ib_lna_emg ib_drv_emg bias_ref
Vsig_emg sig_p_emg 0 dc 0.3
Relectrode_p_emg sig_p_emg inp_emg 51k
Celectrode_p_emg sig_p_emg inp_emg 47n
Relectrode_n_emg 0 inn_emg 51k
Celectrode_n_emg 0 inn_emg 47n
Xlna_emg vdd 0 inp_emg inn_emg out_emg vlna_emg ib_lna_emg level_high level_low ota_emg lna_loop
Vprobe_emg ota_emg out_emg dc 0 ac 0
Iprobe_emg 0 ota_emg dc 0 ac 0
Xdriver_emg vdd 0 out_emg adc_emg ib_drv_emg adc_driver

* SETTLE LOOP
* MODE is high here, so the cell's own gating must bring the ECG bias and load in.
Xbias_set vdd 0 vref vcm_set vlna_set ib_lna_set ib_drv_set bias_ref
Vsig_set sig_p_set 0 dc 0.3
Relectrode_p_set sig_p_set inp_set 51k
Celectrode_p_set sig_p_set inp_set 47n
Relectrode_n_set 0 inn_set 51k
Celectrode_n_set 0 inn_set 47n
Xlna_set vdd 0 inp_set inn_set out_set vlna_set ib_lna_set level_high level_high ota_set lna_loop
Vprobe_set ota_set out_set dc 0 ac 0
Iprobe_set 0 ota_set dc 0 ac 0
Xdriver_set vdd 0 out_set adc_set ib_drv_set adc_driver

.control
set num_threads=1
save ota_ecg ota_emg ota_set vprobe_ecg#branch vprobe_emg#branch vprobe_set#branch
+ vlna_ecg vlna_emg xlna_ecg.amp_p xlna_emg.amp_p out_ecg out_emg out_set

* OPERATING POINT
op
if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02 or abs(v(xlna_emg.amp_p) - v(vlna_emg)) > 0.02
  echo "operating point failed"
  quit 1
end
let out_set_v = v(out_set)
set out_settle = "$&out_set_v"

* VOLTAGE INJECTION
alter vprobe_ecg acmag=1
alter vprobe_emg acmag=1
alter vprobe_set acmag=1
ac dec 20 1 1e7

* CURRENT INJECTION
alter vprobe_ecg acmag=0
alter vprobe_emg acmag=0
alter vprobe_set acmag=0
alter iprobe_ecg acmag=1
alter iprobe_emg acmag=1
alter iprobe_set acmag=1
ac dec 20 1 1e7

* LOOP GAIN
let d_ecg = ac1.i(vprobe_ecg)*ac2.v(ota_ecg) - ac1.v(ota_ecg)*ac2.i(vprobe_ecg)
let d_emg = ac1.i(vprobe_emg)*ac2.v(ota_emg) - ac1.v(ota_emg)*ac2.i(vprobe_emg)
let d_set = ac1.i(vprobe_set)*ac2.v(ota_set) - ac1.v(ota_set)*ac2.i(vprobe_set)
let loop_ecg = -1/(1 - 1/(2*d_ecg + ac1.v(ota_ecg) + ac2.i(vprobe_ecg)))
let loop_emg = -1/(1 - 1/(2*d_emg + ac1.v(ota_emg) + ac2.i(vprobe_emg)))
let loop_set = -1/(1 - 1/(2*d_set + ac1.v(ota_set) + ac2.i(vprobe_set)))
let mag_ecg = db(loop_ecg)
let mag_emg = db(loop_emg)
let mag_set = db(loop_set)
let phase_ecg = 180/pi*cph(loop_ecg)
let phase_emg = 180/pi*cph(loop_emg)
let phase_set = 180/pi*cph(loop_set)
meas ac crossing_ecg when mag_ecg=0 fall=1
meas ac crossing_emg when mag_emg=0 fall=1
meas ac crossing_set when mag_set=0 fall=1
meas ac phase_at_ecg find phase_ecg when mag_ecg=0 fall=1
meas ac phase_at_emg find phase_emg when mag_emg=0 fall=1
meas ac phase_at_set find phase_set when mag_set=0 fall=1

* FIGURES
* A crossing that is not found leaves the old value, so each one is checked before printing.
let pm_ecg_deg = 180 + phase_at_ecg
let pm_emg_deg = 180 + phase_at_emg
let pm_set_deg = 180 + phase_at_set
if crossing_ecg > 10 and crossing_emg > 10 and crossing_set > 10
  echo "pm_ecg_deg = $&pm_ecg_deg"
  echo "pm_emg_deg = $&pm_emg_deg"
  echo "phase_margin_deg = $&pm_ecg_deg"
  echo "phase_margin_deg = $&pm_emg_deg"
  echo "settle_margin_deg = $&pm_set_deg"
  echo "crossing_ecg_hz = $&crossing_ecg"
  echo "crossing_emg_hz = $&crossing_emg"
  echo "crossing_settle_hz = $&crossing_set"
  echo "out_settle_v = $out_settle"
end
quit 0
.endc
.end
