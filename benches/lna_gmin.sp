lna lower band edge against gmin, both modes
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* The pseudo-resistors sit near 1e-15 S, so gmin must be far below that. Newton steps on those
* nodes jitter by millivolts at this gmin, so vntol is relaxed to let the operating point close.
.option gmin=1e-20 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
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
save out_ecg out_emg vlna_ecg vlna_emg xlna_ecg.amp_p xlna_emg.amp_p

* GMIN 1E-20
op
let skew_ecg = abs(v(xlna_ecg.amp_p) - v(vlna_ecg))
let skew_emg = abs(v(xlna_emg.amp_p) - v(vlna_emg))
if skew_ecg > 0.02 or skew_emg > 0.02
  echo "operating point failed: input skew $&skew_ecg $&skew_emg V"
  quit 1
end
ac dec 40 1e-6 100
let gain_ecg = vdb(out_ecg)
let gain_emg = vdb(out_emg)
meas ac mid_ecg find gain_ecg at=20
meas ac mid_emg find gain_emg at=20
let edge_ecg = mid_ecg - 3
let edge_emg = mid_emg - 3
meas ac fl_ecg_hz when gain_ecg=edge_ecg rise=1
meas ac fl_emg_hz when gain_emg=edge_emg rise=1

* GMIN 1E-21
option gmin=1e-21
op
let skew_ecg = abs(v(xlna_ecg.amp_p) - v(vlna_ecg))
let skew_emg = abs(v(xlna_emg.amp_p) - v(vlna_emg))
if skew_ecg > 0.02 or skew_emg > 0.02
  echo "operating point failed at the lower gmin: input skew $&skew_ecg $&skew_emg V"
  quit 1
end
ac dec 40 1e-6 100
let gain_ecg = vdb(out_ecg)
let gain_emg = vdb(out_emg)
meas ac mid_ecg_low find gain_ecg at=20
meas ac mid_emg_low find gain_emg at=20
let edge_ecg = mid_ecg_low - 3
let edge_emg = mid_emg_low - 3
meas ac fl_ecg_low_hz when gain_ecg=edge_ecg rise=1
meas ac fl_emg_low_hz when gain_emg=edge_emg rise=1

* FIGURES
let change_ecg = 100*abs(fl_ecg_low_hz - ac1.fl_ecg_hz)/ac1.fl_ecg_hz
let change_emg = 100*abs(fl_emg_low_hz - ac1.fl_emg_hz)/ac1.fl_emg_hz
if ac1.fl_ecg_hz < 20 and ac1.fl_emg_hz < 20 and fl_ecg_low_hz < 20 and fl_emg_low_hz < 20
  echo "fl_ecg_hz = $&ac1.fl_ecg_hz"
  echo "fl_emg_hz = $&ac1.fl_emg_hz"
  echo "fl_ecg_gmin_low_hz = $&fl_ecg_low_hz"
  echo "fl_emg_gmin_low_hz = $&fl_emg_low_hz"
  echo "fl_ecg_change_pct = $&change_ecg"
  echo "fl_emg_change_pct = $&change_emg"
end
quit 0
.endc
.end
