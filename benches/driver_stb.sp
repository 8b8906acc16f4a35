adc_driver loop stability into the sampling array and the hold load
.include cells/adc_driver.spice

* The loop is opened at the wire from OUT to the inverting input, which adc_driver closes
* around adc_driver_core. Tian double injection at that wire keeps the DC operating point.
.subckt driver_loop VDD VSS IN IB OUT
Xcore VDD VSS IN feedback OUT IB adc_driver_core
Vprobe feedback OUT dc 0 ac 0
Iprobe 0 feedback dc 0 ac 0
.ends

* LNA OUTPUT
.subckt lna_source level IN
Rsource level IN 10k
Cload IN 0 10p
.ends

* DRIVERS, SAMPLING ARRAY ON
Vlow low 0 0.15
Vmid mid 0 0.6
Vhigh high 0 1.05
Xsource_sample_low low in_sample_low lna_source
Xsource_sample_mid mid in_sample_mid lna_source
Xsource_sample_high high in_sample_high lna_source
Xsample_low vdd 0 in_sample_low ib_sample_low out_sample_low driver_loop
Xsample_mid vdd 0 in_sample_mid ib_sample_mid out_sample_mid driver_loop
Xsample_high vdd 0 in_sample_high ib_sample_high out_sample_high driver_loop
Xarray_low out_sample_low 0 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
Xarray_mid out_sample_mid 0 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
Xarray_high out_sample_high 0 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
Ibias_sample_low ib_sample_low 0 100n
Ibias_sample_mid ib_sample_mid 0 100n
Ibias_sample_high ib_sample_high 0 100n

* DRIVERS, HOLD LOAD ONLY
Xsource_hold_low low in_hold_low lna_source
Xsource_hold_mid mid in_hold_mid lna_source
Xsource_hold_high high in_hold_high lna_source
Xhold_low vdd 0 in_hold_low ib_hold_low out_hold_low driver_loop
Xhold_mid vdd 0 in_hold_mid ib_hold_mid out_hold_mid driver_loop
Xhold_high vdd 0 in_hold_high ib_hold_high out_hold_high driver_loop
Ibias_hold_low ib_hold_low 0 100n
Ibias_hold_mid ib_hold_mid 0 100n
Ibias_hold_high ib_hold_high 0 100n

* CLOSED DRIVER
* Its output must sit where the opened loops sit, or the probe has moved the operating point.
Xsource_closed mid in_closed lna_source
Xclosed vdd 0 in_closed out_closed ib_closed adc_driver
Ibias_closed ib_closed 0 100n

Vsupply vdd 0 {vdd}

.control
set num_threads=1
set loops = ( sample_low sample_mid sample_high hold_low hold_mid hold_high )

* OPERATING POINT
op
let shift = abs(v(out_closed) - v(out_hold_mid))
if shift > 1m
  echo "driver_stb: the loop probe moves OUT by more than 1 mV"
  quit 1
end

* VOLTAGE INJECTION
foreach loop $loops
  alter v.x{$loop}.vprobe acmag = 1
end
ac dec 40 1k 1g
foreach loop $loops
  let voltage_{$loop} = -v(out_{$loop}) / v(x{$loop}.feedback)
end

* CURRENT INJECTION
foreach loop $loops
  alter v.x{$loop}.vprobe acmag = 0
  alter i.x{$loop}.iprobe acmag = 1
end
ac dec 40 1k 1g

* PHASE MARGIN
* T = (Tv Ti - 1) / (Tv + Ti + 2), read where |T| last falls through one.
foreach loop $loops
  unlet ti t magnitude phase above last margin
  let ti = i(v.x{$loop}.vprobe) / (1 - i(v.x{$loop}.vprobe))
  let t = (ac1.voltage_{$loop} * ti - 1) / (ac1.voltage_{$loop} + ti + 2)
  let magnitude = mag(t)
  let phase = cph(t) * 180 / pi
  let above = magnitude gt 1
  let last = vecmax(above * vector(length(magnitude)))
  let fraction = (magnitude[last] - 1) / (magnitude[last] - magnitude[last + 1])
  let margin_{$loop} = 180 + phase[last] + fraction * (phase[last + 1] - phase[last])
end

let pm_sample_deg = min(margin_sample_low, min(margin_sample_mid, margin_sample_high))
let pm_hold_deg = min(margin_hold_low, min(margin_hold_mid, margin_hold_high))
echo "phase_margin_deg = $&pm_sample_deg"
echo "phase_margin_deg = $&pm_hold_deg"
echo "pm_sample_deg = $&pm_sample_deg"
echo "pm_hold_deg = $&pm_hold_deg"
.endc
.end
