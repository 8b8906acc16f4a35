Crossings
=========

The sign-off corners move process, supply, temperature and passives together. We also run each
block's shortest bench once at five crossings that the specification's ranges allow, with the
extracted LNA and the schematics of the other blocks. `make crossings` runs them outside CI
through crossings/crossings.toml and writes every figure to doc/crossings.txt. The run of
2026-12-25, on the LNA with its pair and sinks drawn as wide fingers, the comparator with 75 fF
on its drains and the lna_settle bench that starts from power-up, is the one below, except for
the settle rows (see below). The crossings hold no rows, so the limits are compared here.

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
settle time, OUT within 10 mV     at most 5 ms        1.30 ms EMG (ff_passives_high)                  met
release offset                    at most 5 mV        1.14 mV ECG (ff_passives_high)                  met
driver phase margin               at least 60 deg     74.7 deg (ff_hot_low_supply)                    met
reference start-up                at most 500 us      206 us (tt_passives_high)                       met
endpoint deviation, both rates    at most 2 LSB       1.07 LSB (ss_passives_low, ff_passives_high)    met
the same, own margin              at most 1.5 LSB     1.07 LSB (the same)                             met
first conversion after a step     at most 1 LSB       1 LSB (tt_passives_high, ff_passives_high)      met
================================  ==================  ==============================================  ========

Settle rows
-----------

The settle rows come from a later run of lna_settle alone, on the LNA whose hold devices turn on
only once the series switches are off (build/runs/cross_a2, doc/failures/lna-settle-extracted.rst),
so doc/crossings.txt still holds the earlier figures until the next `make crossings`. In the run of
2026-12-25 the ECG chain ended 13.4 mV (ff_hot_low_supply) and 13.7 mV (ff_passives_high) from
rest and the release offset read 5.96 mV. Now OUT ends at most 6.2 mV from rest (EMG,
ss_passives_low) and stands at most 3.9 mV from rest before the step. At ss_passives_low the EMG
chain's switches had opened 0.49 ms after SETTLE fell, against 1.66 ms in the ECG chain. In the
later run both chains open them after 1.69 ms, and the cause of the earlier figure was not found.

Earlier runs
------------

The endpoint deviation, which read 1.53 LSB at ff_hot_low_supply with the earlier comparator, now
reads at most 1.07 LSB, so crossing_adc_linearity_margin left the list. The LNA chains at
tt_passives_high, whose operating point had left the OTA's inputs 20 mV apart in the earlier form
of lna_settle, started from power-up in the run of 2026-12-25 and settled within 1.24 ms with
2.1 mV of release offset. vcm_error_lsb reads 6.6 to 19.6 LSB, for the record, since the held
comparator reference makes the codes insensitive to it.
