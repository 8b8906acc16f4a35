Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, each hunting one kind of failure with a worked case. A second review of the plan later
added four cases (DR8 to DR11). The table keeps each finding, the fix, and the test or run that
covers it now. Where a finding is covered only by later work, the entry says so.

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
     - lna_ac prints OUT's DC level in both modes (out_dc_ecg_v and out_dc_emg_v), and the channel bench runs at
       every corner (channel_tone). The crossing run at ff, 70 C, 1.6 V is not built yet and is
       listed in signoff/pending.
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
     - The channel bench's post script adds the controller's power from OpenSTA on the
       synthesised netlist with the activity of the same run, and prints both parts.
     - power_emg at tt. tests/test_channel_post.py shows that a missing or garbled logic
       report, or a run with no activity dump, fails the post script.
   * - DR4
     - OUT coupling to the inverting input in a shared array adds to C2. 5 fF costs 0.45 dB.
     - high
     - C_L gets its own array behind grounded dummies, and OUT never runs beside the input nets.
     - Not covered yet. It belongs to the LNA layout, which is not drawn.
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
     - Not covered yet. The crossing runs come with the corner work and are listed in
       signoff/pending.
   * - DR8
     - Electrodes with 300 mV between them are attached to a powered channel. The step passes C1,
       rails OUT and opens the loop, so only the pseudo-resistors can recharge the inputs. With
       stacks of several Tohm that takes tens of seconds or more, while every bench starts from
       an operating point with C1 already charged.
     - high
     - The SETTLE pin closes a T of pfet_01v8_lvt switches across each stack, with the tee held
       at VLNA while SETTLE is low, so no junction bridges C2. While SETTLE is high the OTA runs
       with the ECG bias and the 22 pF load. On release the bias returns to MODE first and the
       switches open about 1.2 ms later.
     - lna_settle at every corner, both modes (settle_time at most 5 ms, settle_release_offset at
       most 5 mV), lna_stb with SETTLE high (settle_stability at least 60 deg), and the band,
       noise and supply rows with the switches fitted and open. lna_noise adds the inner
       switches' junction noise beside the stacks'.
   * - DR9
     - The VCM tap cannot absorb the array's sampling charge. A MOS divider with 0.2 V per
       segment has a subthreshold current that collapses at ss_cold, so the tap is megohms and
       VCM is still moving when SAMPLE_TOP falls. Steady DC levels move no net charge, so a DC
       test in one order can pass.
     - high
     - The divider is six res_high_po segments of 1 Mohm in all (VCM source near 0.25 Mohm),
       with VLNA's load hung behind 2 Mohm. adc_dc applies its levels in an order that alternates
       between distant levels, at both clock rates, and prints the largest VCM deviation at the
       fall of SAMPLE_TOP (vcm_error_lsb).
     - adc_linearity at every corner at 128 kHz (0.8 LSB at ss_cold, where the 3 Mohm divider
       first tried gave 6.0 LSB). vcm_error_lsb still exceeds 0.25 LSB after a large step between
       two samples, so the settling rule is listed in signoff/pending as vcm_settling.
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
