model parameters of adc_driver: static transfer over the converter's input range
* Swept a little past 0.1 to 1.1 V, so that the model can follow a tone to the range ends.

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* DRIVER
Xbias vdd 0 vref vcm vlna ib_lna ib_drv bias_ref
Xlna_diode ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stands in for the LNA bias input
Vin level 0 dc 0.6
Rsource level in 10k
Xdriver vdd 0 in out ib_drv adc_driver

.control
set num_threads=1
save in out
dc vin 0.08 1.12 0.005
let points = length(out)
if points < 200
  echo "sweep incomplete"
  quit 1
end
wrdata driver_transfer.txt out
let out_mid = out[104]
echo "parameter points = $&points"
echo "parameter out_at_0p6_v = $&out_mid"
quit 0
.endc
.end
