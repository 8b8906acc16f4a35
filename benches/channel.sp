channel: EMG tone from the electrode model through LNA, driver and SAR ADC, 20 conversions
.include $ROOT/cells/hopewell_channel.spice

* KLU, because the extracted LNA's coupling capacitors fill the matrix. On a seven-frame check at
* tt it took a fifth less time than the default solver, and single codes moved by 1 LSB.
.option trtol=1 klu

* STIMULUS
* 20 conversions at 8 kS/s hold exactly one period of the tone. A SAR transient costs by clock
* cycles, so the judged record is kept to that one period, and the run ends one cycle after the
* last judged frame, whose code is registered in its cycle 14.
.param tone_v=1.5m tone_hz=400 offset_v=0.3 body_v=0.9
.param fclk=128k edge=5n per={1/fclk} frame={16*per}
.param skip=2 count=20
.tran 20n {(skip + count)*frame + per} 0 1u

* PARAMETERS FOR THE CONTROL SECTION
* Control-section vectors cannot see .param values, so each one is carried as a node voltage.
Vp_tone p_tone 0 {tone_v}
Vp_tone_hz p_tone_hz 0 {tone_hz}
Vp_fclk p_fclk 0 {fclk}
Vp_skip p_skip 0 {skip}
Vp_count p_count 0 {count}

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 100
Creference vref 0 1n

* ELECTRODES
* 51 kohm in parallel with 47 nF on each side. The 300 mV offset is on INP and is
* taken up by the input capacitors in the operating point.
Vbody body 0 {body_v}
Velectrode_p source_p body dc {offset_v} sin({offset_v} {tone_v/2} {tone_hz} 0 0 0)
Velectrode_n source_n body dc 0 sin(0 {-tone_v/2} {tone_hz} 0 0 0)
Rskin_p source_p inp 51k
Cskin_p source_p inp 47n
Rskin_n source_n inn 51k
Cskin_n source_n inn 47n

* MODE, CLOCK AND RESET
Rmode vdd mode 10k
Rsettle settle 0 10k
Vclk clk_source 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2 - edge} {per})
Rclk clk_source clk 100
Vreset reset_n 0 pwl(0 0 {per/4} 0 {per/4 + edge} {vdd})

* CHANNEL
XCHAN vdd 0 vref inp inn mode settle clk sample_top sample_in b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp hopewell_channel

* SAR LOGIC
Ain_bridge [clk reset_n comp] [clk_d reset_n_d comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Actrl [clk_d reset_n_d comp_d] [sample_top_d sample_in_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]
Aout_bridge [sample_top_d sample_in_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [sample_top sample_in b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

.control
set num_threads=1
save i(vsupply) i(vreference) v(xchan.out) v(supply) v(reference) v(p_tone) v(p_tone_hz) v(p_fclk) v(p_skip) v(p_count)

* The co-simulated controller runs once per deck, so the transient is the only analysis.
run
let vdd_v = v(supply)[0]
let vref_v = v(reference)[0]
let tone_v = v(p_tone)[0]
let tone_hz = v(p_tone_hz)[0]
let fclk = v(p_fclk)[0]
let skip = v(p_skip)[0]
let count = v(p_count)[0]
let frame = 16/fclk

* POWER
* Averaged over the judged conversions; the controller's share is added by the post script.
let t_from = (skip + 0)*frame
let t_to = (skip + count)*frame
meas tran supply_avg avg i(vsupply) from=$&t_from to=$&t_to
meas tran reference_avg avg i(vreference) from=$&t_from to=$&t_to
let vdd_uw = -supply_avg*vdd_v*1e6
let vref_uw = -reference_avg*vref_v*1e6
meas tran out_mean avg v(xchan.out) from=$&t_from to=$&t_to

* STIMULUS RECORD
echo "tone_v $&tone_v" > channel_stim.txt
echo "tone_hz $&tone_hz" >> channel_stim.txt
let sample_hz = fclk/16
echo "sample_hz $&sample_hz" >> channel_stim.txt
echo "clk_hz $&fclk" >> channel_stim.txt
echo "vref $&vref_v" >> channel_stim.txt
echo "skip $&skip" >> channel_stim.txt
echo "count $&count" >> channel_stim.txt
echo "vdd_uw $&vdd_uw" >> channel_stim.txt
echo "vref_uw $&vref_uw" >> channel_stim.txt
echo "out_mean_v = $&out_mean"
.endc
.end
