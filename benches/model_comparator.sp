model parameters of the comparator: input offset at this corner and sample
* The trip point is found by successive approximation over single decisions. Each input sees
* the top plate's capacitance through a resistor, so kickback lands as it does on TOP and TOP_REF.

.param per=7.8125u edge=5n

* SUPPLIES
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2 - edge} {per})

* INPUTS
Vpositive level_p 0 dc {vref/2}
Vnegative level_n 0 dc {vref/2}
Rpositive level_p inp 10k
Rnegative level_n inn 10k
Cpositive inp 0 6.2p   $ top plate and its copy, about 1260 units
Cnegative inn 0 6.2p

* COMPARATOR
Xcmp vdd 0 inp inn clk outp outn comparator
Cload outp 0 10f   $ wire estimate, comparator to controller

.control
set num_threads=1
save outp outn vdd inp
op
let mid_v = v(inp)
let vdd_v = v(vdd)
set mid_v = "$&mid_v"
set vdd_v = "$&vdd_v"

* SUCCESSIVE APPROXIMATION
* A positive difference on INP must set OUTP. Sixteen halvings of 64 mV leave 1 uV.
set low = -0.032
set high = 0.032
set step = 1
while $step <= 16
  let trial = ($low + $high)/2
  set trial = "$&trial"
  let positive = $mid_v + trial/2
  let negative = $mid_v - trial/2
  alter @vpositive[dc] = positive
  alter @vnegative[dc] = negative
  tran 2n 7.5u
  meas tran decision find v(outp) at=7.4u
  meas tran complement find v(outn) at=7.4u
  if abs(decision - complement) < 0.5*$vdd_v
    echo "comparator undecided at $trial V"
    quit 1
  end
  if decision > complement
    set high = $trial
  else
    set low = $trial
  end
  let next = $step + 1
  set step = "$&next"
end

let trip = ($low + $high)/2
let offset_mv = abs(trip)*1e3
if abs(trip) < 0.03
  echo "parameter trip_v = $&trip"
  echo "offset_mv = $&offset_mv"
end
quit 0
.endc
.end
