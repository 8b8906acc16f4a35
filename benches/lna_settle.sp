lna recovery from a 300 mV electrode step with a 1 ms settle pulse, both modes, after a power-up pulse
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* The pseudo-resistors sit near 1e-15 S, so gmin must be far below that. Newton steps on those
* nodes jitter by millivolts at this gmin, so vntol is relaxed to let the operating point close.
.option gmin=1e-20 vntol=1e-2

* KLU, because the extracted LNA's coupling capacitors fill the matrix. At ff_hot it ran a quarter
* faster than the default solver and moved the figures by under 0.01 mV.
.option klu

* STIMULUS
* The transient starts from power-up (uic, every node at 0 V), and a power-up pulse holds SETTLE
* high from 50 us to 0.5 ms, as the host does after power-up, so every chain starts from its
* switches' release. At gmin 1e-20 the transient's own operating point does not close at the
* default vntol, and ngspice's fallback left the inverting input 150 mV from VLNA at tt, or failed
* outright. The switches open about 2 ms after SETTLE falls, and the ECG loop takes some 2 ms more
* to take up their release (doc/failures/lna-settle-extracted.rst), so the step comes at 10 ms,
* after the rest level is read.
.param power_start=50u power_pulse=0.5m step_time=10m step_edge=10u step_v=0.3 pulse_width=1m logic_edge=100n

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vemg mode_emg 0 {vdd}

* ELECTRODES
* 51 kohm in parallel with 47 nF on each side, the step on the INP side.
Vbody body 0 {vdd/2}
Vstep electrode_p body pwl(0 0 {step_time} 0 {step_time + step_edge} {step_v})

* SETTLE
Vsettle settle_drive 0 pwl(0 0 {power_start} 0 {power_start + logic_edge} {vdd}
+ {power_pulse} {vdd} {power_pulse + logic_edge} 0
+ {step_time} 0 {step_time + logic_edge} {vdd}
+ {step_time + pulse_width} {vdd} {step_time + pulse_width + logic_edge} 0)
Rsettle settle_drive settle 10k
Vsettle_free settle_free_drive 0 pwl(0 0 {power_start} 0 {power_start + logic_edge} {vdd}
+ {power_pulse} {vdd} {power_pulse + logic_edge} 0)
Rsettle_free settle_free_drive settle_free 10k

* ECG CHAIN
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Relectrode_p_ecg electrode_p inp_ecg 51k
Celectrode_p_ecg electrode_p inp_ecg 47n
Relectrode_n_ecg body inn_ecg 51k
Celectrode_n_ecg body inn_ecg 47n
Xlna_ecg vdd 0 inp_ecg inn_ecg out_ecg vlna_ecg ib_lna_ecg 0 settle lna
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* EMG CHAIN
Xbias_emg vdd 0 vref vcm_emg vlna_emg ib_lna_emg ib_drv_emg bias_ref
Relectrode_p_emg electrode_p inp_emg 51k
Celectrode_p_emg electrode_p inp_emg 47n
Relectrode_n_emg body inn_emg 51k
Celectrode_n_emg body inn_emg 47n
Xlna_emg vdd 0 inp_emg inn_emg out_emg vlna_emg ib_lna_emg mode_emg settle lna
Xdriver_emg vdd 0 out_emg adc_emg ib_drv_emg adc_driver

* EMG CHAIN WITHOUT THE PULSE
Xbias_free vdd 0 vref vcm_free vlna_free ib_lna_free ib_drv_free bias_ref
Relectrode_p_free electrode_p inp_free 51k
Celectrode_p_free electrode_p inp_free 47n
Relectrode_n_free body inn_free 51k
Celectrode_n_free body inn_free 47n
Xlna_free vdd 0 inp_free inn_free out_free vlna_free ib_lna_free mode_emg settle_free lna
Xdriver_free vdd 0 out_free adc_free ib_drv_free adc_driver

.control
set num_threads=1
save vdd out_ecg out_emg out_free vlna_ecg vlna_emg vlna_free xlna_ecg.amp_p xlna_emg.amp_p xlna_free.amp_p
+ xlna_ecg.amp_n xlna_emg.amp_n xlna_free.amp_n xlna_ecg.settle_switch_b xlna_emg.settle_switch_b
+ xlna_ecg.settle_hold xlna_emg.settle_hold

* OPERATING POINT
* The transient starts from power-up, so this operating point is only a check that the chains
* have one with the inputs at VLNA. Below about 1e-16 S (the stacks at 0 C) Newton cannot close
* at this gmin, and ngspice then falls back to a slow transient operating point that leaves the
* inputs far from VLNA. Cold runs
* therefore start at the default gmin, and the check below retries there whenever the inputs
* miss VLNA.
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

* STEP AND PULSE
* While SETTLE is high C1 loads the electrode as 21 pF to ground, so INP first falls 134 uV short
* of the step and creeps up through 51 kohm with the electrode's 2.4 ms time constant, which OUT
* repeats times 100 after release. The run therefore lasts 24.5 ms past the step, ten such time
* constants after release, so that OUT's final level is seen.
* The relaxed vntol would let OUT wander by millivolts, the size of what is judged, so the
* transient runs at the default.
option vntol=1e-6
let tstop = 34.5m
let tstep = 10u
tran $&tstep $&tstop 0 $&tstep uic
linearize

* FIGURES
* The rest level is VLNA plus the OTA's offset, taken before the step. OUT's own level there can
* sit some millivolts away at tt, because the relaxed vntol leaves the stack nodes short of their
* solution, so the offset is read across the OTA's inputs instead. The switches are taken as open
* once every switch gate has finished moving, settle_switch_b within 10 percent of VDD and the
* hold gate, which falls only after the series devices are off, within 10 percent of VSS. That is
* about 2 ms after SETTLE falls. The release offset is read 0.1 ms later, when the release
* transient has died out and little of the electrode's creep has arrived.
let step_time = 10m
let release_time = 11m
let sample = vector(length(time))
let after_step = time ge step_time
let final = length(time) - 1
let rest_window = (time ge 9.5m) and (time lt step_time)
foreach mode ecg emg
  unlet out rest error outside last_outside settle_ms release_offset_mv closed last_closed open_ms
  let out = v(out_{$mode})
  let offset = v(xlna_{$mode}.amp_n) - v(xlna_{$mode}.amp_p)
  let rest = mean((v(vlna_{$mode}) + offset) * rest_window) / mean(rest_window)
  let before_mv = 1000 * (mean(out * rest_window) / mean(rest_window) - rest)
  let error = abs(out - rest)
  let outside = (error gt 0.01) * after_step
  let last_outside = vecmax(outside * sample)
  if last_outside < final
    let settle_ms = 0
    if last_outside > 0
      let settle_ms = 1000 * (time[last_outside + 1] - step_time)
    end
    echo "settle_ms = $&settle_ms"
    echo "settle_{$mode}_ms = $&settle_ms"
  else
    let settle_ms = 1000 * (time[final] - step_time)
    echo "settle_ms = $&settle_ms"
    echo "settle_{$mode}_ms = $&settle_ms"
    echo "* OUT of the $mode chain is not back within 10 mV by the end of the run, so settle_{$mode}_ms is only a lower bound"
  end
  let closed = ((v(xlna_{$mode}.settle_switch_b) lt 0.9 * v(vdd)) or (v(xlna_{$mode}.settle_hold) gt 0.1 * v(vdd))) * after_step
  let last_closed = vecmax(closed * sample)
  let open_ms = 1000 * (time[last_closed + 1] - release_time)
  let read_index = last_closed + 1 + floor(0.1m / (time[1] - time[0]) + 0.5)
  let final_mv = 1000 * (out[final] - rest)
  if last_closed > 0 and read_index < final and open_ms > 0
    let release_offset_mv = 1000 * error[read_index]
    echo "switch_open_{$mode}_ms = $&open_ms"
    echo "final_{$mode}_mv = $&final_mv"
    echo "release_offset_mv = $&release_offset_mv"
    echo "release_offset_{$mode}_mv = $&release_offset_mv"
    let rest_mv = 1000 * rest
    echo "rest_{$mode}_mv = $&rest_mv"
    echo "before_step_{$mode}_mv = $&before_mv"
  end
end

unlet out rest offset
let out = v(out_free)
let offset = v(xlna_free.amp_n) - v(xlna_free.amp_p)
let rest = mean((v(vlna_free) + offset) * rest_window) / mean(rest_window)
let free_out_mv = 1000 * (out[final] - rest)
echo "free_out_mv = $&free_out_mv"
echo "* operating point solved at gmin $gmin_used"
quit 0
.endc
.end
