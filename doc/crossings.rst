Crossings
=========

The sign-off corners move process, supply, temperature and passives together. We also run each
block's shortest bench once at five crossings that the specification's ranges allow, with the
extracted LNA and the schematics of the other blocks. `make crossings` runs them outside CI
through crossings/crossings.toml and writes every figure to doc/crossings.txt. The run of
2026-12-24 is the one below. The crossings hold no rows, so the limits are compared here.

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

==================================  ==================  =====================================  =======
figure                              limit               worst (crossing)                       result
==================================  ==================  =====================================  =======
LNA gain, both modes                39.5 to 40.5 dB     39.934 dB (tt_passives_high)           met
f_H, ECG                            at least 250 Hz     314 Hz (ff_passives_high)              met
f_H, EMG                            at least 2000 Hz    2326 Hz (tt_passives_high)             met
f_L, both modes                     at most 0.7 Hz      0.172 Hz (ff_hot_low_supply)           met
OUT's DC level                      near VLNA           0.799 to 0.804 V                       met
LNA phase margin                    at least 60 deg     89.8 deg (ff_hot_low_supply)           met
margin with SETTLE high             at least 60 deg     77.7 deg (tt_passives_low)             met
settle time, OUT within 10 mV       at most 5 ms        not settled in ECG at three crossings  missed
release offset                      at most 5 mV        22.0 mV ECG (tt_passives_high)         missed
driver phase margin                 at least 60 deg     74.7 deg (ff_hot_low_supply)           met
reference start-up                  at most 500 us      206 us (tt_passives_high)              met
endpoint deviation, both rates      at most 2 LSB       1.53 LSB (ff_hot_low_supply)           met
the same, own margin                at most 1.5 LSB     1.53 LSB (ff_hot_low_supply)           missed
first conversion after a step       at most 1 LSB       1 LSB (three crossings)                met
==================================  ==================  =====================================  =======

Misses
------

- lna_settle in ECG ends 12.0 mV (ff_hot_low_supply), 12.5 mV (ff_passives_high) and 28.1 mV
  (tt_passives_high) from rest at 25 ms, and the release offset reads 6.0 mV at
  ff_passives_high. This is the drift described in doc/failures/lna-settle-extracted.rst, which
  the sign-off corners show at ff_hot as well. At tt_passives_high the ECG chain's rest level
  reads 780 mV, because its operating point left the OTA's inputs 20 mV apart, just inside the
  bench's 20 mV check. Its ECG figures there are therefore not a fair reading of the design, but
  they are kept as printed. The EMG chain settles within 1.3 ms at every crossing, and ends 4.4
  to 9.1 mV from rest.
- adc_dc at ff_hot_low_supply reads 1.53 LSB against the project's 1.5 LSB margin, at both rates.
  It meets the specification's 2 LSB. The driver's bow at the bottom of the range is the cause
  (doc/failures/adc-ecg-linearity.rst), and the fast corner at the low supply leaves its mirror
  the least headroom.

Both misses are listed in signoff/pending. vcm_error_lsb reads 6.6 to 17.3 LSB, for the record,
since the held comparator reference makes the codes insensitive to it.
