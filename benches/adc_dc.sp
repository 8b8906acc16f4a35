adc_dc: sixteen DC levels through driver, CDAC, comparator and co-simulated SAR logic at 16 kHz and 128 kHz
.include cells/bias_ref.spice
.include cells/adc_driver.spice
.include cells/cdac.spice
.include cells/comparator.spice

* The comparator regenerates within a few ns. With the default trtol the step
* grows through that and decisions within 2 mV come out wrong.
.option trtol=1

* TIMING
* Each level is applied at a cycle of a frame, and the first frame that samples
* it once the driver has settled is judged. At 16 kHz every level changes at
* cycle 5, during a conversion, and the next frame is judged. At 128 kHz the
* steps of 0.5 V or more (levels 1 to 7) change just after a sampling phase
* starts, so that frame takes the kick and is converted as the first conversion
* after the step, and the next frame is judged; the smaller steps change at
* cycle 5 as at 16 kHz, which saves a frame each, since a SAR transient costs
* by clock cycles. Keep the frames and cycles equal to their copies in the
* control section.
.param fclk_ecg=16k ecg_frames=17
.param fclk_emg=128k emg_frames=24
.param edge=5n level_delay=1u level_edge=1u
.param per_ecg={1/fclk_ecg} per_emg={1/fclk_emg}
.param ecg_end={16*ecg_frames*per_ecg}
.param emg_start={ecg_end + per_ecg/2}
.func ecg_change(frame, cycle) {(16*frame + cycle)*per_ecg + level_delay}
.func emg_change(frame, cycle) {emg_start + (16*frame + cycle)*per_emg + level_delay}

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100
Creference vref 0 1n

* CLOCK AND RESET
* The clock runs at 16 kHz first, then the controller is held in reset while
* the source switches to 128 kHz.
Vclk_ecg clk_ecg 0 pulse(0 {vdd} {per_ecg/2} {edge} {edge} {per_ecg/2 - edge} {per_ecg})
Vclk_emg clk_emg 0 pulse(0 {vdd} {emg_start + per_emg/2} {edge} {edge} {per_emg/2 - edge} {per_emg})
Bclk clk_source 0 v = time < {ecg_end + per_ecg/4} ? v(clk_ecg) : v(clk_emg)
Rclk clk_source clk 100
Vreset reset_n 0 pwl(0 0 {per_ecg/4} 0 {per_ecg/4 + edge} {vdd}
+ {ecg_end + per_ecg/8} {vdd} {ecg_end + per_ecg/8 + edge} 0
+ {emg_start + per_emg/4} 0 {emg_start + per_emg/4 + edge} {vdd})

* INPUT LEVELS
Vlevel level 0 pwl(0 0.6
+ {ecg_change(0, 5)} 0.6 {ecg_change(0, 5) + level_edge} 0.15
+ {ecg_change(1, 5)} 0.15 {ecg_change(1, 5) + level_edge} 1.05
+ {ecg_change(2, 5)} 1.05 {ecg_change(2, 5) + level_edge} 0.21
+ {ecg_change(3, 5)} 0.21 {ecg_change(3, 5) + level_edge} 0.99
+ {ecg_change(4, 5)} 0.99 {ecg_change(4, 5) + level_edge} 0.27
+ {ecg_change(5, 5)} 0.27 {ecg_change(5, 5) + level_edge} 0.93
+ {ecg_change(6, 5)} 0.93 {ecg_change(6, 5) + level_edge} 0.33
+ {ecg_change(7, 5)} 0.33 {ecg_change(7, 5) + level_edge} 0.87
+ {ecg_change(8, 5)} 0.87 {ecg_change(8, 5) + level_edge} 0.39
+ {ecg_change(9, 5)} 0.39 {ecg_change(9, 5) + level_edge} 0.81
+ {ecg_change(10, 5)} 0.81 {ecg_change(10, 5) + level_edge} 0.45
+ {ecg_change(11, 5)} 0.45 {ecg_change(11, 5) + level_edge} 0.75
+ {ecg_change(12, 5)} 0.75 {ecg_change(12, 5) + level_edge} 0.51
+ {ecg_change(13, 5)} 0.51 {ecg_change(13, 5) + level_edge} 0.69
+ {ecg_change(14, 5)} 0.69 {ecg_change(14, 5) + level_edge} 0.57
+ {ecg_change(15, 5)} 0.57 {ecg_change(15, 5) + level_edge} 0.63
+ {emg_change(0, 5)} 0.63 {emg_change(0, 5) + level_edge} 0.15
+ {emg_change(2, 0)} 0.15 {emg_change(2, 0) + level_edge} 1.05
+ {emg_change(4, 0)} 1.05 {emg_change(4, 0) + level_edge} 0.21
+ {emg_change(6, 0)} 0.21 {emg_change(6, 0) + level_edge} 0.99
+ {emg_change(8, 0)} 0.99 {emg_change(8, 0) + level_edge} 0.27
+ {emg_change(10, 0)} 0.27 {emg_change(10, 0) + level_edge} 0.93
+ {emg_change(12, 0)} 0.93 {emg_change(12, 0) + level_edge} 0.33
+ {emg_change(14, 0)} 0.33 {emg_change(14, 0) + level_edge} 0.87
+ {emg_change(15, 5)} 0.87 {emg_change(15, 5) + level_edge} 0.39
+ {emg_change(16, 5)} 0.39 {emg_change(16, 5) + level_edge} 0.81
+ {emg_change(17, 5)} 0.81 {emg_change(17, 5) + level_edge} 0.45
+ {emg_change(18, 5)} 0.45 {emg_change(18, 5) + level_edge} 0.75
+ {emg_change(19, 5)} 0.75 {emg_change(19, 5) + level_edge} 0.51
+ {emg_change(20, 5)} 0.51 {emg_change(20, 5) + level_edge} 0.69
+ {emg_change(21, 5)} 0.69 {emg_change(21, 5) + level_edge} 0.57
+ {emg_change(22, 5)} 0.57 {emg_change(22, 5) + level_edge} 0.63)
Rsource level drv_in 10k

* ANALOG BLOCKS
XBIAS vdd 0 vref vcm vlna ib_lna ib_drv bias_ref
XDRV vdd 0 drv_in adc_in ib_drv adc_driver
XDAC vdd 0 vref vcm adc_in top top_ref sample_top sample_in b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
XCMP vdd 0 top_ref top clk comp comp_b comparator
Xlna_diode ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stands in for the LNA bias input
Cadc_in adc_in 0 60f   $ wire estimate, driver to array bottom switches
Cvcm vcm 0 40f         $ wire estimate, divider tap to array and comparator
Ccomp comp 0 10f       $ wire estimate, comparator to controller

* SAR LOGIC
Aclk_bridge [clk reset_n comp] [clk_d reset_n_d comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Actrl [clk_d reset_n_d comp_d] [sample_top_d sample_in_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]
Aout_bridge [sample_top_d sample_in_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [sample_top sample_in b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_analog
Acode_bridge [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

* CODE READOUT
Bcode code 0 v = (512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5)
+ + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}

.control
set num_threads=1
let fclk = vector(2)
let frames = vector(2)
let fclk[0] = 16e3
let frames[0] = 17
let fclk[1] = 128e3
let frames[1] = 24
* frame and cycle at which each level is applied, as in the source above
compose ecg_frame values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
compose ecg_cycle values 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
compose emg_frame values 0 2 4 6 8 10 12 14 15 16 17 18 19 20 21 22
compose emg_cycle values 5 0 0 0 0 0 0 0 5 5 5 5 5 5 5 5
compose levels values 0.15 1.05 0.21 0.99 0.27 0.93 0.33 0.87 0.39 0.81 0.45 0.75 0.51 0.69 0.57 0.63
let lsb = 1/1024
let level_delay = 1u
let base = vector(2)
let base[0] = 0
let base[1] = 16*frames[0]/fclk[0] + 0.5/fclk[0]
let tstop = base[1] + 16*frames[1]/fclk[1] + 2u

save v(drv_in) v(adc_in) v(vcm) v(code) v(valid)
tran 20n $&tstop 0 5u

* DRIVER OFFSET
* The operating point is taken with 0.6 V at the driver input.
let driver_offset_mv = (v(adc_in)[0] - v(drv_in)[0])*1000
let vcm_rest = v(vcm)[0]

shell rm -f adc_dc.txt adc_first.txt
let missing = 0
let vcm_worst = 0
let rate = 0
while rate < 2
  let per = 1/fclk[rate]
  let start = base[rate]
  let clk_hz = fclk[rate]
  let previous = levels[15]
  if rate = 0
    let frame_of = ecg_frame
    let cycle_of = ecg_cycle
  else
    let frame_of = emg_frame
    let cycle_of = emg_cycle
  end

  * VCM AT EVERY SAMPLE_TOP FALL
  let frame = 0
  while frame < frames[rate]
    let t_edge = start + (16*frame + 3)*per + 20n
    meas tran vcm_edge find v(vcm) at=$&t_edge
    let deviation = abs(vcm_edge - vcm_rest)
    if deviation > vcm_worst
      let vcm_worst = deviation
    end
    let frame = frame + 1
  end

  * JUDGED CONVERSIONS
  * The driver output just before a frame samples must lie within 0.25 LSB
  * of its value at the last clock edge before the next level is applied.
  * After the last level, the next change is taken to fall in the last frame
  * at the last level's cycle.
  let level = 0
  while level < 16
    let vin_v = levels[level]
    let change_frame = frame_of[level]
    let change_cycle = cycle_of[level]
    if level < 15
      let t_next = start + (16*frame_of[level + 1] + cycle_of[level + 1])*per + level_delay
    else
      let t_next = start + (16*(frames[rate] - 1) + change_cycle)*per + level_delay
    end
    let t_final = t_next - level_delay - 0.1u
    meas tran drv_final find v(adc_in) at=$&t_final
    let judged = -1
    let frame = change_frame + 1
    while (start + (16*frame + 3)*per) < t_next
      let t_start = start + 16*frame*per - 0.1u
      meas tran drv_start find v(adc_in) at=$&t_start
      if (judged < 0) & (abs(drv_start - drv_final) <= 0.25*lsb)
        let judged = frame
      end
      let frame = frame + 1
    end
    if judged < 0
      echo "adc_dc: driver not settled at $&vin_v V, $&clk_hz Hz"
      let missing = missing + 1
    else
      let t_from = start + (16*judged + 13.5)*per
      let t_to = start + (16*judged + 14.5)*per
      let t_valid = 0
      meas tran t_valid when v(valid)=0.9 rise=1 from=$&t_from to=$&t_to
      if t_valid = 0
        echo "adc_dc: no conversion in frame $&judged at $&clk_hz Hz"
        let missing = missing + 1
      else
        let t_code = start + (16*judged + 15.5)*per
        meas tran code_read find v(code) at=$&t_code
        let code_value = floor(code_read + 0.5)
        echo "$&clk_hz $&vin_v $&code_value" >> adc_dc.txt
        echo "code at $&clk_hz Hz, $&vin_v V: $&code_value, driver $&drv_final V"
      end
    end

    * FIRST CONVERSION AFTER THE STEP
    * Where a level is applied at cycle 0, the frame that samples it is
    * converted too, and the post script compares it with the settled code of
    * the same level.
    if change_cycle = 0
      let first_frame = change_frame
      let t_code = start + (16*first_frame + 15.5)*per
      let t_from = start + (16*first_frame + 13.5)*per
      let t_to = start + (16*first_frame + 14.5)*per
      let t_valid = 0
      meas tran t_valid when v(valid)=0.9 rise=1 from=$&t_from to=$&t_to
      if t_valid = 0
        echo "adc_dc: no first conversion in frame $&first_frame at $&clk_hz Hz"
        let missing = missing + 1
      else
        meas tran code_read find v(code) at=$&t_code
        let code_value = floor(code_read + 0.5)
        let vin_before = previous
        echo "$&clk_hz $&vin_before $&vin_v $&code_value" >> adc_first.txt
      end
    end
    let previous = vin_v
    let level = level + 1
  end
  let rate = rate + 1
end

if missing > 0
  echo "adc_dc: $&missing conversions missing"
  quit 1
end
let vcm_error_lsb = vcm_worst/lsb
echo "driver_offset_mv = $&driver_offset_mv"
echo "vcm_error_lsb = $&vcm_error_lsb"
.endc
.end
