lna ac gain and band, both modes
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
if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02 or abs(v(xlna_emg.amp_p) - v(vlna_emg)) > 0.02
  set gmin_used = 1e-12
  option gmin=1e-12
  op
  if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02 or abs(v(xlna_emg.amp_p) - v(vlna_emg)) > 0.02
    echo "operating point failed"
    quit 1
  end
end

let out_dc_ecg = v(out_ecg)
let out_dc_emg = v(out_emg)
set out_dc_ecg = "$&out_dc_ecg"
set out_dc_emg = "$&out_dc_emg"

ac dec 20 1e-6 1e5
let gain_ecg = vdb(out_ecg)
let gain_emg = vdb(out_emg)
wrdata lna_ac_response.txt gain_ecg gain_emg
meas ac gain_ecg_db find gain_ecg at=20
meas ac gain_emg_db find gain_emg at=20
let edge_ecg = gain_ecg_db - 3
let edge_emg = gain_emg_db - 3
meas ac fh_ecg_hz when gain_ecg=edge_ecg fall=last
meas ac fh_emg_hz when gain_emg=edge_emg fall=last
meas ac fl_ecg_hz when gain_ecg=edge_ecg rise=1
meas ac fl_emg_hz when gain_emg=edge_emg rise=1

* FIGURES
if fl_ecg_hz > 20 or fl_emg_hz > 20 or fh_ecg_hz < 20 or fh_emg_hz < 20
  echo "band edges not found"
  quit 1
end
echo "gain_ecg_db = $&gain_ecg_db"
echo "gain_emg_db = $&gain_emg_db"
echo "fh_ecg_hz = $&fh_ecg_hz"
echo "fh_emg_hz = $&fh_emg_hz"
echo "fl_ecg_hz = $&fl_ecg_hz"
echo "fl_emg_hz = $&fl_emg_hz"
echo "out_dc_ecg_v = $out_dc_ecg"
echo "out_dc_emg_v = $out_dc_emg"
echo "* operating point solved at gmin $gmin_used"
quit 0
.endc
.end
