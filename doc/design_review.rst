Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, each hunting one kind of failure with a worked case. A second review of the plan later
added four cases (DR8 to DR11), and a third, of the plan changed for settling, the first
conversion and the CI budget, added DR12 to DR16. A reviewer who had the specification, that
plan and the first-cut netlists then added DR17 to DR20. The channel with its LNA drawn was
reviewed from the extracted netlist, waveform dumps and a clean-clone CI, and a reviewer who had
the specification, the changed plan and the netlists worked cases through the plan's new parts,
which added DR21 to DR25. The table keeps each finding, the fix,
and the test or run that covers it now. Where a finding is covered only by later work, the entry
says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With OUT resting at 0.6 V, the troughs of a 2 mV tone take the NMOS sink and cascode out
       of saturation and SNDR falls near 20 dB.
     - high
     - OUT rests at VLNA = 0.8 V, a second divider tap. The channel tone is 1.5 mV peak.
     - lna_ac prints OUT's DC level in both modes (out_dc_ecg_v and out_dc_emg_v), and the channel
       bench runs at every corner (channel_tone). `make crossings` runs lna_ac at ff, 70 C and
       1.6 V with low passives (doc/crossings.rst).
   * - DR2
     - f_H computed with C2/C1 instead of beta = C2/(C1 + C2 + Cin) puts ECG's f_H on the limit
       at ss_hot.
     - high
     - f_H = beta gm / (2 pi C_out). C_L is 10 pF in EMG and 22 pF in ECG.
     - band_high_ecg and band_high_emg at every corner, on the schematic. The extracted run
       comes with the layout.
   * - DR3
     - The channel's power row counted only the transistors, since the co-simulated controller
       draws nothing in ngspice.
     - medium
     - The channel bench's post script adds the controller's power from OpenSTA on the routed
       netlist with its SPEF (`make flow`), with the activity of the same run, and prints both
       parts.
     - power_emg at tt. tests/test_channel_post.py shows that a missing or garbled logic
       report, a run with no activity dump, or a missing routed netlist or SPEF fails the post
       script.
   * - DR4
     - OUT coupling to the inverting input in a shared array adds to C2. 5 fF costs 0.45 dB.
     - high
     - C_L gets its own array behind grounded dummies, and OUT never runs beside the input nets.
     - The extracted lna_ac prints the coupling from OUT to amp_n less the plate overlap that
       every C1 and C2 unit carries alike, judged by the row lna_out_coupling (at most 1.5 fF,
       0.33 fF on the extracted LNA in the clean-clone CI of 85f6336). Every LNA row runs on the
       extracted netlist.
   * - DR5
     - The noise budget left out the NMOS sinks' flicker noise.
     - high
     - Sinks of 60 um or more in series devices. The budget has lines for sinks and mirror.
     - noise_ecg at every corner. lna_noise prints the shares of the pair, the sinks, the mirror
       and the pseudo-resistors beside the total.
   * - DR6
     - ngspice's default gmin across each junction sets a four-device pseudo-resistor near
       1.5 Tohm, so f_L is near 1 Hz at the hot corners.
     - high
     - Stacks of eight minimum-diffusion devices. The LNA decks lower gmin.
     - band_low_ecg and band_low_emg at every corner. `make gmin` records f_L with gmin moved
       from 1e-20 to 1e-21 S at tt, ss_hot and ff_hot (under 1 percent at each). At 0 C the
       operating point does not solve at 1e-20 S, so ss_cold runs at 1e-12 S and its f_L is an
       upper bound.
   * - DR7
     - The crossing list ran ff at 0 C, where the reference current is lowest, instead of ff at
       70 C and 1.6 V with low resistors.
     - high
     - The crossings are ff at 70 C and 1.6 V with low passives, and passives against
       transistors.
     - `make crossings` ran each block's shortest bench once at the five crossings, outside CI,
       last on 2026-12-25. The endpoint deviation reads at most 1.07 LSB there. lna_settle, rerun
       alone after the hold devices were made to follow the series switches, meets both settle
       rows at every crossing. The results are in doc/crossings.rst.
   * - DR8
     - Electrodes with 300 mV between them are attached to a powered channel. The step passes C1,
       rails OUT and opens the loop, so only the pseudo-resistors can recharge the inputs. With
       stacks of several Tohm that takes tens of seconds or more, while every bench starts from
       an operating point with C1 already charged.
     - high
     - The SETTLE pin closes a T of pfet_01v8_lvt switches across each stack, with the tee held
       at VLNA while SETTLE is low, so no junction bridges C2. While SETTLE is high the OTA runs
       with the ECG bias and the 22 pF load. On release the bias returns to MODE first and the
       switches open about 1.7 ms later, on an edge of about 0.2 ms. The hold devices and the
       load switches follow only once the series devices are off, so no tee joins OUT to VLNA.
     - lna_settle at every corner, both modes (settle_time at most 5 ms, settle_release_offset at
       most 5 mV), lna_stb with SETTLE high (settle_stability at least 60 deg), and the band,
       noise and supply rows with the switches fitted and open. lna_noise adds the inner
       switches' junction noise beside the stacks'. The schematic meets both settle rows. The bench
       starts from power-up with a power-up pulse on SETTLE, not from ngspice's fallback operating
       point. On the extracted LNA both rows are met at every corner, with at most 1.22 ms and
       0.95 mV at ff_hot (clean-clone CI of 85f6336, doc/failures/lna-settle-extracted.rst).
   * - DR9
     - The VCM tap cannot absorb the array's sampling charge. A MOS divider with 0.2 V per
       segment has a subthreshold current that collapses at ss_cold, so the tap is megohms and
       VCM is still moving when SAMPLE_TOP falls. Steady DC levels move no net charge, so a DC
       test in one order can pass.
     - high
     - The divider is six res_high_po segments of 0.6 Mohm in all (VCM source near 0.15 Mohm),
       with VLNA's load hung behind 2 Mohm. adc_dc applies its levels in an order that alternates
       between distant levels, at both clock rates, and prints the largest VCM deviation at the
       fall of SAMPLE_TOP (vcm_error_lsb).
     - adc_linearity at every corner at 128 kHz (0.8 LSB at ss_cold, where the 3 Mohm divider
       first tried gave 6.0 LSB). vcm_error_lsb still exceeds 0.25 LSB after a large step between
       two samples, but since the comparator's reference is now sampled with TOP (DR12), VCM's
       value at the end of sampling cancels, and adc_first_conversion judges the effect that
       the settling rule stood for.
   * - DR10
     - In ECG mode TOP floats eight times longer than in EMG, so top-switch leakage that costs
       0.7 LSB at 128 kHz costs about 6 LSB at 16 kHz, and a DC test run only at the EMG rate
       misses it.
     - medium
     - adc_dc converts its sixteen levels at 16 kHz and at 128 kHz CLK in one run and prints
       inl_lsb for each rate. Both values are judged.
     - adc_linearity and adc_linearity_mismatch at every corner.
   * - DR11
     - The kit's pfet_01v8 model has no junction noise, so .noise leaves out most of the
       pseudo-resistors' share at 70 C and the noise row can read low.
     - medium
     - lna_noise takes each stack's conductance from an .ac run at the same corner, adds its
       4kTG current noise referred through C1 to the .noise result, and prints that part as
       noise_junction_uvrms, marked as calculated.
     - noise_ecg and noise_ecg_stretch at every corner.
   * - DR12
     - adc_dc skipped the first conversion after each step. VCM was 2.5 LSB (tt) to 10.6 LSB
       (ss_cold) off when SAMPLE_TOP fell after a 0.9 V step, and it kept moving while the bits
       were decided, so the first conversion after each large step of an EMG tone was several
       LSB wrong. VCM also biased the bias_ref cascodes.
     - high
     - The comparator compares TOP with TOP_REF, a copy of the top plate sampled from VCM on the
       same edge, so both inputs hold the VCM of the same instant. The bias_ref cascodes are
       biased from their own tap (doc/failures/bias_ref-cascode-on-vcm.rst).
     - adc_dc prints first_error_lsb, the first conversion after each step of 0.5 V or more at
       128 kHz against the settled code of the same level, judged by adc_first_conversion (at
       most 1 LSB) at every corner. The bottom-plate tracking switches are lvt devices, since the
       minimum standard-threshold ones nearly shut off near 0.85 V at ss_cold
       (doc/failures/adc-tracking-dead-band.rst). vcm_error_lsb is still printed for the record.
       On the extracted cdac and comparator the row reads 2 LSB at ss_cold (0 to 1 elsewhere,
       clean-clone CI of 38adcde) and stands in signoff/pending
       (doc/failures/adc-extracted-ss-cold.rst).
   * - DR13
     - The minimum StrongARM comparator's input noise can approach 1 LSB, and ngspice's
       transient cannot show it.
     - high
     - A comparator noise budget of 0.3 mV rms, estimated from .noise and taken by the model.
     - comparator_noise (an estimate, at most 0.3 mV rms at every corner). The first cut read
       0.32 to 0.84 mV. The pair is now 8/1 um with about 75 fF on each drain, and the model
       bench takes the estimate at each corner and sample into sndr_model
       (doc/failures/comparator-noise.rst).
   * - DR14
     - At ff_hot and 16 kHz the endpoint deviation was 1.87 LSB against 2, from a step at the MSB
       transition that the 128 kHz run did not show.
     - medium
     - Find the cause and fix it there, to 1.5 LSB or less at every corner and both rates.
     - adc_linearity and adc_linearity_mismatch at both rates. The cause was the driver, not
       leakage: at ff_hot its NMOS mirror left saturation near 0.15 V, and the codes at 16 and
       128 kHz were the same. The mirror is now 32/4 um (doc/failures/adc-ecg-linearity.rst).
   * - DR15
     - The -1 dBFS tone comes within 5 mV of the driver's designed range, and compression there
       is distortion that a small-signal model cannot show.
     - medium
     - The model takes the driver's static transfer from a .dc sweep over the whole range.
     - The model bench sweeps adc_driver from 0.08 to 1.12 V at the corner and sample of each
       run (benches/model_driver.sp), and the model follows that table
       (model/driver_model.sv), so the -1 dBFS tone of sndr_model meets the driver's bow.
   * - DR16
     - CI took 173 CPU-minutes before layout, model or flow, more than a 2-core machine can run
       in 120 minutes once those are added.
     - high
     - A CI budget of 180 CPU-minutes. The channel bench judges 40 conversions of a 200 Hz tone,
       one whole period, and adc_dc judges the first conversion in frames it already simulates.
     - The wall and CPU time of the clean-clone CI run are in the README. With the model, the
       flow, the logic bench and the comparator noise bench added, the clean-clone CI of
       d293c1a took 218 CPU-minutes and 33 minutes on 8 cores (233 and 32 for ce562fa). With the
       OTA's pair and sinks drawn as few wide fingers (226 extracted transistors in place of
       404), the clean-clone CI of 60a3f01 on two cores took 106.6 minutes, inside the 120 a
       2-core machine has, and 207 CPU-minutes (184 on eight cores for a8a7fa2), so the 180
       budget was not met. The budget is now 160 CPU-minutes (DR22).
   * - DR17
     - A single settle switch across the inverting stack puts one drain junction across C2,
       eight times the stack's conductance, so f_L reaches about 1.7 Hz at ff_hot.
     - high
     - Each settle path is a T whose middle node is held at VLNA while SETTLE is low. The inner
       junction's 4kTG noise is added to the noise row.
     - band_low_ecg and band_low_emg at every corner with the switches fitted, and noise_ecg with
       the switch junctions counted (noise_switch_uvrms), both on the extracted LNA.
   * - DR18
     - With SETTLE high in EMG the OTA runs in unity gain near 340 kHz, and a 44 kohm switch
       leaves 38 degrees of margin.
     - high
     - While SETTLE is high the OTA runs with the ECG bias and the 22 pF load, and the switches
       are lvt devices with their pole well above the crossing.
     - settle_stability in lna_stb at every corner, both modes (77.7 deg worst, ff_hot, extracted
       LNA, clean-clone CI of 85f6336).
   * - DR19
     - The SNDR budget gave 0.25 LSB rms to static error while 1.5 LSB of endpoint deviation
       was allowed, which leaves the total at 53.9 dB against 54.
     - medium
     - The static line holds only near 0.8 LSB of endpoint deviation at the EMG rate.
     - adc_linearity_emg (the endpoint deviation at 128 kHz, at most 1.5 LSB at every corner).
       The model bench prints the budget's lines beside the total (quantisation_lsb_rms,
       static_lsb_rms, comparator_noise_lsb_rms, rest_lsb_rms, total_lsb_rms), and
       model_static holds the static line at 0.25 LSB rms at every corner and sample.
       On the extracted converter adc_linearity_emg reads 1.53 LSB at ss_cold (1.0 to 1.33
       elsewhere) and stands in signoff/pending, while model_static reads 0.11 to 0.19 LSB rms
       (clean-clone CI of 38adcde, doc/failures/adc-extracted-ss-cold.rst).
   * - DR20
     - The settle rows allowed 20 mV after release but asked for 10 mV in 5 ms, so the offset
       limit never bound.
     - medium
     - OUT's rest level is VLNA plus the OTA's offset, and the release offset is held to 5 mV.
     - settle_time and settle_release_offset at every corner, on the extracted LNA (see DR8).
   * - DR21
     - At ff_hot the release left 12.8 mV across C2 against a 5 mV row. The hold devices turned
       on at once while the series devices turned off over 0.2 ms, so the inverting side's tee
       joined OUT to VLNA and the OTA's offset drove about 0.5 nA into VLNA's 2 Mohm. VLNA rose
       1.02 mV and amp_p kept 0.92 mV of it.
     - high
     - Each tee breaks before it makes. The hold devices and C_L's park switches follow a new
       net, settle_hold, from a skewed inverter on settle_switch_b that trips above the voltage
       at which the series devices are off at every corner. The charges left are sized against
       0.9 fC at ff_hot (0.02 fC from settle_hold, under 0.1 fC from settle_switch_b).
     - settle_time and settle_release_offset at every corner on the extracted LNA
       (at most 1.22 ms and 0.95 mV, clean-clone CI of 85f6336), and lna_settle at the five crossings
       (doc/crossings.rst). doc/failures/lna-settle-extracted.rst keeps both attempts.
   * - DR22
     - CI took 85.3 minutes on two cores in one clean-clone run and 106.6 in another, so the
       landing's 120 minutes left 13 to 35 minutes before the converter is drawn. adc_dc and the
       channel alone were 80 and 55 CPU-minutes.
     - high
     - Each share is cycles times cost times runs. The channel judges 20 conversions of a 400 Hz
       tone (368 cycles a corner in place of 688), with the model's channel tone moved alike.
       lna_stb solves its operating points at gmin 1e-12 S, where its margins are within 0.02 deg
       of those at 1e-20 S and no gmin stepping is needed (32 s at tt in place of 7.8 minutes);
       psrr and lna_cmrr do the same, within 0.05 dB and 0 to 0.7 dB lower. adc_dc keeps its
       levels, rates, corners, samples and first conversions, but at 128 kHz only the seven
       steps of 0.5 V or more get a kicked frame before the judged one (656 cycles a run in
       place of 800). The budget is 160 CPU-minutes on eight cores and 100 minutes on two.
     - The README records the wall and CPU time of the clean-clone CI on eight cores and on
       two, with each bench's share. The clean-clone CI of 85f6336 took 49.9 minutes and 340
       CPU-minutes on eight cores, and 95.1 minutes and 184 CPU-minutes on two (taskset -c 0,1),
       with the same values. The two-core time is met. The eight-core CPU-minutes are not,
       because a SAR cycle on this machine cost 1.45 s in adc_dc and 3.9 s in the channel with
       eight runs sharing it (0.74 and 1.9 s with two), against 0.6 and 1.8 s in the CI of
       202b48b (185 CPU-minutes); that figure stands in signoff/pending (ci_cpu_budget,
       doc/failures/channel-bench-run-time.rst). With the cdac and the comparator extracted, the
       clean-clone CI of fa691de took 69.3 minutes and 488 CPU-minutes on eight cores (2.27 s a
       cycle in adc_dc, 5.3 s in the channel); the two-core time was not measured for it, and
       both halves stay pending.
   * - DR23
     - Bit lines on met2 under the array pass beneath the met4 top-plate straps in the gaps
       between plates, which puts 0.7 to 1.5 LSB on the carry of bit 5.
     - high
     - Bit lines on met1 under grounded met2 strips, each rising only into its own plates, and a
       grounded met4 line between every unit's bottom-plate stub and the next column's top
       strap, which the drawn array needed as well (doc/failures/cdac-edge-column-coupling.rst).
       A carry row of the project's own at 0.25 LSB.
     - cdac_carry on the extracted cdac at every corner without mismatch (model_cdac, shares of
       v(top) - v(top_ref)): 0.019 to 0.028 LSB over the corners, 0.023 at tt (clean-clone CI of
       38adcde on six cores). model_cdac prints each line's extracted
       coupling to TOP (437 to 439 aF a unit on every plate at tt) and to TOP_REF (none).
       adc_dc, the model's block runs and the channel run on the same extracted netlists.
   * - DR24
     - The extracted LNA rejected a 50 Hz common-mode input by 64 to 67 dB against 94 to 97 dB
       on the schematic, because the two input nodes' parasitics differed (amp_n 37.2 fF to INP
       and 49.1 fF to VSS, amp_p 22.7 fF to INN and 65.9 fF to VSS).
     - high
     - The C1 and C2 array's east half mirrors its west half with the sides swapped, the buses
       run INN, amp_n, amp_p, INP, grounded lines flank the input spines, and each input track
       of the settle row lies between its own tee and the other input. The nodes now carry
       60.73 and 60.77 fF to VSS and 31.05 and 31.13 fF to the opposite input.
     - lna_cmrr (at least 80 dB at every corner) and lna_cmrr_mismatch (eight samples at tt) on
       the extracted LNA, 86.1 to 88.2 dB over the corners and 85.5 to 88.2 dB over the samples
       (clean-clone CI of 85f6336, operating points at gmin 1e-12 S). lna_cmrr prints the four
       node capacitances beside the figure (doc/failures/lna-common-mode.rst).
   * - DR25
     - The power table assumed a 1 Mohm divider and a 1 uA driver tail, and could not place
       1 uW from VREF.
     - medium
     - The table is taken from the netlists: the divider is 0.6 Mohm (2 uA from VREF) and the
       driver's tail 1.5 uA. Neither is cut for power, since VCM's source impedance and the
       array's settling after a 0.9 V step depend on them.
     - power_emg at tt, with the VDD, VREF and controller shares printed (11.71 uW: 8.76 from
       VDD, 2.45 from VREF, 0.50 for the controller, clean-clone CI of 85f6336); the README's
       power table and doc/datasheet_rows.md give the EMG power at every corner from that run.
