model parameters of the lna, EMG mode: gain, band edges, rest level and input noise
* The electrode network is in the deck, so the measured response holds its loading, and the
* model's electrode source is a bare voltage.

.option gmin=1e-20 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vemg mode_emg 0 {vdd}
Rsettle settle 0 10k

* EMG CHAIN
* The electrode resistors carry noisy=0, so only the amplifier is referred to the input.
Xbias vdd 0 vref vcm vlna ib_lna ib_drv bias_ref
Vsig sig_p 0 dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p sig_p inp 51k noisy=0
Celectrode_p sig_p inp 47n
Relectrode_n 0 inn 51k noisy=0
Celectrode_n 0 inn 47n
Xlna vdd 0 inp inn out vlna ib_lna mode_emg settle lna
Xdriver vdd 0 out adc ib_drv adc_driver

.control
set num_threads=1

* OPERATING POINT
* As in the LNA decks, cold runs fall back to the default gmin, which only adds conductance
* across the stacks.
if $temp < 20
  option gmin=1e-12
end
op
if abs(v(xlna.amp_p) - v(vlna)) > 0.02
  option gmin=1e-12
  op
  if abs(v(xlna.amp_p) - v(vlna)) > 0.02
    echo "operating point failed"
    quit 1
  end
end
let out_dc = v(out)
set out_dc = "$&out_dc"

* RESPONSE
ac dec 10 1e-5 1e5
let gain = vdb(out)
meas ac gain_db find gain at=20
let edge = gain_db - 3
meas ac fh_hz when gain=edge fall=last
meas ac fl_hz when gain=edge rise=1
if fl_hz > 20 or fh_hz < 20
  echo "band edges not found"
  quit 1
end

* NOISE
* Integrated over the EMG band and given as the white density of the same power.
noise v(out) vsig dec 10 10 2000 1
setplot noise2
let noise_v = inoise_total
let density = noise_v/sqrt(1990)
setplot ac1
if noise2.noise_v > 0
  echo "parameter gain_db = $&gain_db"
  echo "parameter fl_hz = $&fl_hz"
  echo "parameter fh_hz = $&fh_hz"
  echo "parameter out_dc_v = $out_dc"
  echo "parameter noise_vrms = $&noise2.noise_v"
  echo "parameter noise_density_v = $&noise2.density"
end
quit 0
.endc
.end
