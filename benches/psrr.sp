supply rejection of LNA and driver at 100 Hz, both modes
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* At 100 Hz the input nodes see C2 as some 8 Gohm, so gmin at 1e-12 S across a stack changes the
* rejection by under 0.1 dB, and every corner solves at that gmin. At 1e-20 S, as the band decks
* need, these operating points closed only by true gmin stepping, two minutes at tt. vntol is
* relaxed to let the operating point close.
.option gmin=1e-12 vntol=1e-2

* SUPPLIES
Vdd vdd 0 dc {vdd} ac 0
Vref vref 0 {vref}
Vemg mode_emg 0 {vdd}
Rsettle settle 0 10k

* ECG CHAIN
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Vsig_ecg sig_p_ecg 0 dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p_ecg sig_p_ecg inp_ecg 51k
Celectrode_p_ecg sig_p_ecg inp_ecg 47n
Relectrode_n_ecg 0 inn_ecg 51k
Celectrode_n_ecg 0 inn_ecg 47n
Xlna_ecg vdd 0 inp_ecg inn_ecg out_ecg vlna_ecg ib_lna_ecg 0 settle lna
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* EMG CHAIN
Xbias_emg vdd 0 vref vcm_emg vlna_emg ib_lna_emg ib_drv_emg bias_ref
Vsig_emg sig_p_emg 0 dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p_emg sig_p_emg inp_emg 51k
Celectrode_p_emg sig_p_emg inp_emg 47n
Relectrode_n_emg 0 inn_emg 51k
Celectrode_n_emg 0 inn_emg 47n
Xlna_emg vdd 0 inp_emg inn_emg out_emg vlna_emg ib_lna_emg mode_emg settle lna
Xdriver_emg vdd 0 out_emg adc_emg ib_drv_emg adc_driver

.control
set num_threads=1
save adc_ecg adc_emg vdd vlna_ecg vlna_emg xlna_ecg.amp_p xlna_emg.amp_p

* OPERATING POINT
op
if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02 or abs(v(xlna_emg.amp_p) - v(vlna_emg)) > 0.02
  echo "operating point failed"
  quit 1
end

* SIGNAL PATH
ac lin 1 100 100

* SUPPLY PATH
alter vsig_ecg acmag=0
alter vsig_emg acmag=0
alter vdd acmag=1
ac lin 1 100 100

* FIGURES
let psrr_ecg = db(ac1.v(adc_ecg)) - db(ac2.v(adc_ecg))
let psrr_emg = db(ac1.v(adc_emg)) - db(ac2.v(adc_emg))
let gain_ecg = db(ac1.v(adc_ecg))
let gain_emg = db(ac1.v(adc_emg))
if gain_ecg > 30 and gain_emg > 30
  echo "psrr_db = $&psrr_ecg"
  echo "psrr_db = $&psrr_emg"
  echo "psrr_ecg_db = $&psrr_ecg"
  echo "psrr_emg_db = $&psrr_emg"
end
quit 0
.endc
.end
