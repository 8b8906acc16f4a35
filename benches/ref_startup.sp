bias_ref start-up from a discharged supply
.include cells/bias_ref.spice

.param ramp_fast=1u ramp_slow=200u

* FAST RAMP
Vsupply_fast supply_fast 0 pwl(0 0 {ramp_fast} {vdd})
Rsupply_fast supply_fast vdd_fast 10
Xfast vdd_fast 0 vref vcm_fast vlna_fast ib_lna_fast ib_drv_fast bias_ref
Vsense_fast lna_fast ib_lna_fast 0
Xlna_diode_fast lna_fast lna_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv_diode_fast ib_drv_fast ib_drv_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLOW RAMP
Vsupply_slow supply_slow 0 pwl(0 0 {ramp_slow} {vdd})
Rsupply_slow supply_slow vdd_slow 10
Xslow vdd_slow 0 vref vcm_slow vlna_slow ib_lna_slow ib_drv_slow bias_ref
Vsense_slow lna_slow ib_lna_slow 0
Xlna_diode_slow lna_slow lna_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv_diode_slow ib_drv_slow ib_drv_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE INPUT
Vreference reference 0 {vref}
Rreference reference vref 100

.control
set num_threads=1
let tstop = 1m
save i(vsense_fast) i(vsense_slow)

* Trapezoidal integration leaves a false sink current that decays over some 200 us at
* ss_cold while every node is still, so the run uses gear.
option method=gear
tran 0.02u $&tstop uic

* SETTLING
* A reference that never starts has no final value to settle to, so it reports the whole run.
let sample = vector(length(time))
foreach ramp fast slow
  unlet current final outside last_outside settle settle_us
  let current = i(vsense_{$ramp})
  let final = current[length(time) - 1]
  if final < 20n
    let settle = tstop
  else
    let outside = abs(current / final - 1) gt 0.01
    let last_outside = vecmax(outside * sample)
    let settle = time[last_outside + 1]
  end
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
end

unlet current ib_na
let current = i(vsense_fast)
let ib_na = current[length(time) - 1] * 1e9
echo "ib_na = $&ib_na"
.endc
.end
