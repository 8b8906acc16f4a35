lna common-mode rejection at 50 Hz through the driver, both modes
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* At 50 Hz each input node sees C1, some 6 nS, so gmin at 1e-12 S across the pseudo-resistor
* stacks hardly moves the rejection: against 1e-20 S it read 0 to 0.7 dB lower at the four
* corners and in the mismatch run, and every corner solves at once. At 1e-20 S the operating
* points closed only by true gmin stepping, four times as long at tt. vntol is relaxed to let the
* operating point close.
.option gmin=1e-12 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vemg mode_emg 0 {vdd}
Rsettle settle 0 10k

* ECG CHAIN
* Both electrodes hang from the common-mode source, and INP carries the 300 mV offset above it.
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Vcm_ecg cm_ecg 0 dc 0 ac 0
Vsig_ecg sig_p_ecg cm_ecg dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p_ecg sig_p_ecg inp_ecg 51k
Celectrode_p_ecg sig_p_ecg inp_ecg 47n
Relectrode_n_ecg cm_ecg inn_ecg 51k
Celectrode_n_ecg cm_ecg inn_ecg 47n
Xlna_ecg vdd 0 inp_ecg inn_ecg out_ecg vlna_ecg ib_lna_ecg 0 settle lna
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* EMG CHAIN
Xbias_emg vdd 0 vref vcm_emg vlna_emg ib_lna_emg ib_drv_emg bias_ref
Vcm_emg cm_emg 0 dc 0 ac 0
Vsig_emg sig_p_emg cm_emg dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p_emg sig_p_emg inp_emg 51k
Celectrode_p_emg sig_p_emg inp_emg 47n
Relectrode_n_emg cm_emg inn_emg 51k
Celectrode_n_emg cm_emg inn_emg 47n
Xlna_emg vdd 0 inp_emg inn_emg out_emg vlna_emg ib_lna_emg mode_emg settle lna
Xdriver_emg vdd 0 out_emg adc_emg ib_drv_emg adc_driver

.control
set num_threads=1
save adc_ecg adc_emg vlna_ecg vlna_emg xlna_ecg.amp_p xlna_emg.amp_p

* OPERATING POINT
op
if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02 or abs(v(xlna_emg.amp_p) - v(vlna_emg)) > 0.02
  echo "operating point failed"
  quit 1
end

* DIFFERENTIAL PATH
ac lin 1 50 50

* COMMON-MODE PATH
alter vsig_ecg acmag=0
alter vsig_emg acmag=0
alter vcm_ecg acmag=1
alter vcm_emg acmag=1
ac lin 1 50 50

* FIGURES
let gain_ecg = db(ac1.v(adc_ecg))
let gain_emg = db(ac1.v(adc_emg))
let cm_ecg = db(ac2.v(adc_ecg))
let cm_emg = db(ac2.v(adc_emg))
let cmrr_ecg = gain_ecg - cm_ecg
let cmrr_emg = gain_emg - cm_emg
let cmrr = cmrr_ecg
if cmrr_emg < cmrr_ecg
  let cmrr = cmrr_emg
end
if gain_ecg > 30 and gain_emg > 30 and cm_ecg > -200 and cm_emg > -200 and cmrr < 200
  echo "cmrr_ecg_db = $&cmrr_ecg"
  echo "cmrr_emg_db = $&cmrr_emg"
  echo "cmrr_db = $&cmrr"
  echo "diff_gain_ecg_db = $&gain_ecg"
  echo "diff_gain_emg_db = $&gain_emg"
else
  echo "gain or common-mode response out of range"
end
quit 0
.endc
.end
