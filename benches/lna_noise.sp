lna noise, ECG
.include cells/bias_ref.spice
.include cells/lna.spice
.include cells/adc_driver.spice

* The pseudo-resistors sit near 1e-15 S, so gmin must be far below that. Newton steps on those
* nodes jitter by millivolts at this gmin, so vntol is relaxed to let the operating point close.
.option gmin=1e-20 vntol=1e-2

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Rsettle settle 0 10k

* ECG CHAIN
* The electrode resistors carry noisy=0, so only the amplifier is referred to the input.
Xbias_ecg vdd 0 vref vcm_ecg vlna_ecg ib_lna_ecg ib_drv_ecg bias_ref
Vsig_ecg sig_p_ecg 0 dc 0.3 ac 1 $ 300 mV electrode offset
Relectrode_p_ecg sig_p_ecg inp_ecg 51k noisy=0
Celectrode_p_ecg sig_p_ecg inp_ecg 47n
Relectrode_n_ecg 0 inn_ecg 51k noisy=0
Celectrode_n_ecg 0 inn_ecg 47n
Xlna_ecg vdd 0 inp_ecg inn_ecg out_ecg vlna_ecg ib_lna_ecg 0 settle lna
Xdriver_ecg vdd 0 out_ecg adc_ecg ib_drv_ecg adc_driver

* STACK, SWITCH AND UNIT PROBES
* A spare stack with both ends at the VLNA level gives the conductance whose 4kTG noise the
* kit's junction model leaves out. A spare inner settle switch, open and with the same size and
* well as XMsettle_n_in and XMsettle_p_in, does the same for the switch junction that reaches
* each input node. A spare unit capacitor gives C1 at this corner.
Vstack_a stack_a 0 dc {2*vref/3} ac 1
Vstack_b stack_b 0 dc {2*vref/3}
Xstack_probe stack_a stack_b lna_pseudores
Vswitch_a switch_a 0 dc {2*vref/3} ac 1
Vswitch_b switch_b 0 dc {2*vref/3}
XMswitch_probe switch_a vdd switch_b switch_b sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vunit unit_top 0 dc 0 ac 1
Xunit_probe unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Btemperature temperature 0 v=temper

.control
set num_threads=1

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
if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02
  set gmin_used = 1e-12
  option gmin=1e-12
  op
  if abs(v(xlna_ecg.amp_p) - v(vlna_ecg)) > 0.02
    echo "operating point failed"
    quit 1
  end
end

let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"

* SIMULATED NOISE
noise v(out_ecg) vsig_ecg dec 20 0.7 250 1
setplot noise1
wrdata lna_noise_density.txt inoise_spectrum
setplot noise2
let simulated = inoise_total
print all > noise_devices.txt

* JUNCTION NOISE, CALCULATED
* Each stack's 4kTG current lands on an input node and is referred through C1, which gives
* 4kTG / (2 pi f C1)^2 at the input. Integrated from 0.7 to 250 Hz, two stacks and two
* inner switches.
ac lin 1 1e-3 1e-3
let conductance = real(i(vstack_b))
let switch_conductance = real(i(vswitch_b))
let capacitance = imag(-i(vunit)) / (2*pi*1e-3)
let c1 = 100*capacitance
let junction_sq = 2 * 4*1.380649e-23*$kelvin*abs(conductance) / (2*pi*c1)^2 * (1/0.7 - 1/250)
let switch_sq = 2 * 4*1.380649e-23*$kelvin*abs(switch_conductance) / (2*pi*c1)^2 * (1/0.7 - 1/250)

* FIGURES
let noise_uvrms = 1e6*sqrt(noise2.simulated^2 + junction_sq + switch_sq)
let noise_sim_uvrms = 1e6*noise2.simulated
let noise_junction_uvrms = 1e6*sqrt(junction_sq)
let noise_switch_uvrms = 1e6*sqrt(switch_sq)
let stack_gohm = 1e-9/abs(conductance)
let switch_gohm = 1e-9/abs(switch_conductance)
if noise_uvrms > 0
  echo "noise_uvrms = $&noise_uvrms"
  echo "noise_sim_uvrms = $&noise_sim_uvrms"
  echo "noise_junction_uvrms = $&noise_junction_uvrms"
  echo "noise_switch_uvrms = $&noise_switch_uvrms"
  echo "* noise_junction_uvrms is calculated from the stack conductance ($&stack_gohm Gohm), not simulated"
  echo "* noise_switch_uvrms is calculated from the open inner switch ($&switch_gohm Gohm), not simulated"
  echo "* operating point solved at gmin $gmin_used"
end
quit 0
.endc
.end
