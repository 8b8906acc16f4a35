comparator_noise: input-referred noise of the comparator, an estimate from .noise at its integrating operating point
.include cells/comparator.spice

.param vcm=0.6 input_step=1m edge=5n clock_rise=20n

* SUPPLY
Vsupply vdd 0 {vdd}

* INTEGRATION TRANSIENT
Vclk clk 0 pwl(0 0 {clock_rise} 0 {clock_rise + edge} {vdd})
Vinp_tran inp_tran 0 {vcm + input_step/2}
Vinn_tran inn_tran 0 {vcm - input_step/2}
XTRAN vdd 0 inp_tran inn_tran clk outp_tran outn_tran comparator
Coutp outp_tran 0 10f   $ wire estimate, comparator to controller
Coutn outn_tran 0 10f   $ same load on the unused output
.ic v(outp_tran)=0 v(outn_tran)={vdd}

* The latch regenerates within a few ns, and with the default trtol the step grows through
* that and small inputs are decided wrongly.
.option trtol=1

* NOISE OPERATING POINT
* While CLK is high the tail charges DRP and DRN until the latch fires, so that state has no
* DC point. These sources belong to the bench only: they hold both drains at a mid-integration
* level, and the pair's drain-current noise is read in them.
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 dc {vcm}
XNOISE vdd 0 inp inn vdd outp outn comparator
Vhold_p xnoise.drp 0 dc 0
Vhold_n xnoise.drn 0 dc 0
Hsense_p sense_p 0 Vhold_p 1
Hsense_n sense_n 0 Vhold_n 1

.control
set num_threads=1
let high_phase = 3.9u
let takeover_level = 0.1
let tstop = 20n + high_phase
save v(clk) v(outp_tran) v(xtran.drp) v(xtran.drn) v(xtran.latp) v(xtran.latn)
tran 10p $&tstop 0 1n

* INTEGRATION TIME
* The latch takes over once its PMOS conduct and lift LATP and LATN off ground, and 0.1 V on
* their mean marks that instant.
let half_supply = v(clk)[length(v(clk)) - 1]/2
let latch_mean = (v(xtran.latp) + v(xtran.latn))/2
let drain_mean = (v(xtran.drp) + v(xtran.drn))/2
let t_clock = -1
let t_takeover = -1
let drain_takeover = -1
let t_decision = -1
* A mismatch sample's offset can exceed the input step, so the decision is read from the
* latch nodes parting by half the supply, whichever way they go.
let latch_split = abs(v(xtran.latp) - v(xtran.latn))
meas tran t_clock when v(clk)=$&half_supply rise=1
meas tran t_takeover when latch_mean=$&takeover_level rise=1
meas tran t_decision when latch_split=$&half_supply rise=1
if (t_clock < 0) | (t_takeover < t_clock)
  echo "comparator_noise: no takeover after the clock edge"
  quit 1
end
if (t_decision < t_takeover) | (t_decision > t_clock + high_phase)
  echo "comparator_noise: no decision for a 1 mV input within the 128 kHz high phase"
  quit 1
end
meas tran drain_takeover find drain_mean at=$&t_takeover
if drain_takeover <= 0
  echo "comparator_noise: drains not read at the takeover"
  quit 1
end
let integration = t_takeover - t_clock
let decision = t_decision - t_clock
let hold_level = drain_takeover/2
set integration_s = $&integration
set decision_s = $&decision

* DRAIN-CURRENT NOISE
* KLU gives wrong .noise results, so the default solver is kept. The transient's save list
* would also apply here and drop the noise spectra, so it is cleared first.
delete all
alter vhold_p dc = $&hold_level
alter vhold_n dc = $&hold_level
setplot const
let gain_low = -1
let current_white = -1
noise v(sense_p, sense_n) vinp dec 10 1k 1g
setplot noise1
let gain_low = onoise_spectrum[0]/inoise_spectrum[0]
let current_white = vecmin(onoise_spectrum)
if (gain_low <= 0) | (current_white <= 0)
  echo "comparator_noise: no drain-current noise from the pair"
  quit 1
end

* INPUT-REFERRED ESTIMATE
* The differential drain current over the input is the pair's gm, and the white part is
* referred over the integration time, whose noise bandwidth is 1/(2 T_int). Only the pair is
* counted, so the figure is an estimate. Hand check at tt: gm 16.6 uS and T_int 34 ns give
* sqrt(4kT gamma/(gm T_int)) = 0.14 mV with gamma 2/3, against 0.144 mV here.
let density = current_white/gain_low
let noise = density/sqrt(2*$integration_s)
let integration_ns = $integration_s*1e9
let decision_ns = $decision_s*1e9
let density_nv = density*1e9
let pair_gm_us = gain_low*1e6
let noise_mv = noise*1e3
echo "integration_ns = $&integration_ns"
echo "decision_ns = $&decision_ns"
echo "pair_gm_us = $&pair_gm_us"
echo "density_nv = $&density_nv"
echo "noise_mv = $&noise_mv"
.endc
.end
