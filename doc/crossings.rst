Crossings
=========

The sign-off corners move process, supply, temperature and passives together. We also run each
block's shortest bench once at five crossings that the specification's ranges allow, with the
extracted LNA and the schematics of the other blocks. `make crossings` runs them outside CI
through crossings/crossings.toml and writes every figure to doc/crossings.txt. The run of
2026-12-25, on the LNA with its pair and sinks drawn as wide fingers, the comparator with 75 fF
on its drains and the lna_settle bench that starts from power-up, is the one below. The
crossings hold no rows, so the limits are compared here.

=====================  =======  ======  ====  =========
crossing               process  supply  temp  passives
=====================  =======  ======  ====  =========
ff_hot_low_supply      ff       1.6 V   70 C  low
tt_passives_high       tt       1.8 V   27 C  high
tt_passives_low        tt       1.8 V   27 C  low
ss_passives_low        ss       1.6 V   0 C   low
ff_passives_high       ff       2.0 V   70 C  high
=====================  =======  ======  ====  =========

Results
-------

Worst value over the five crossings, with its crossing.

================================  ==================  ==============================================  ========
figure                            limit               worst (crossing)                                result
================================  ==================  ==============================================  ========
LNA gain, both modes              39.5 to 40.5 dB     39.936 dB (tt_passives_high)                    met
f_H, ECG                          at least 250 Hz     315 Hz (ff_passives_high)                       met
f_H, EMG                          at least 2000 Hz    2353 Hz (tt_passives_high)                      met
f_L, both modes                   at most 0.7 Hz      0.172 Hz (ff_hot_low_supply)                    met
OUT's DC level                    near VLNA           0.800 to 0.813 V                                met
LNA phase margin                  at least 60 deg     89.8 deg (tt_passives_low)                      met
margin with SETTLE high           at least 60 deg     77.9 deg (tt_passives_low)                      met
settle time, OUT within 10 mV     at most 5 ms        not settled at three crossings                  missed
release offset                    at most 5 mV        5.96 mV ECG (ff_passives_high)                  missed
driver phase margin               at least 60 deg     74.7 deg (ff_hot_low_supply)                    met
reference start-up                at most 500 us      206 us (tt_passives_high)                       met
endpoint deviation, both rates    at most 2 LSB       1.07 LSB (ss_passives_low, ff_passives_high)    met
the same, own margin              at most 1.5 LSB     1.07 LSB (the same)                             met
first conversion after a step     at most 1 LSB       1 LSB (tt_passives_high, ff_passives_high)      met
================================  ==================  ==============================================  ========

Misses
------

- lna_settle in ECG ends 13.4 mV (ff_hot_low_supply) and 13.7 mV (ff_passives_high) from rest
  24.5 ms after the step, and the release offset reads 5.96 mV at ff_passives_high. This is the
  drift described in doc/failures/lna-settle-extracted.rst, which the sign-off corners show at
  ff_hot as well; OUT already stands 11.4 and 11.6 mV from rest before the step there, left by
  the power-up pulse's release.
- At ss_passives_low the EMG chain's switches open 0.49 ms after SETTLE falls, against 1.66 ms in
  the ECG chain of the same run, and OUT in EMG ends 10.6 mV from rest. A rerun of the same deck
  without signoff's start-up file (.spiceinit) opened them after 1.66 ms in both chains and ended
  at 6.7 mV, so the release delay's ramp is sensitive there to how the run is set up. The cause was
  not found; the ECG chain of the same run settles within 0.14 ms.

Both are listed in signoff/pending as crossing_lna_settle. The endpoint deviation, which read
1.53 LSB at ff_hot_low_supply with the earlier comparator, now reads at most 1.07 LSB, so
crossing_adc_linearity_margin left the list. The LNA chains at tt_passives_high, whose operating
point had left the OTA's inputs 20 mV apart in the earlier form of lna_settle, now start from
power-up and settle within 1.24 ms with 2.1 mV of release offset. vcm_error_lsb reads 6.6 to 19.6
LSB, for the record, since the held comparator reference makes the codes insensitive to it.
