Crossings
=========

The sign-off corners move process, supply, temperature and passives together. We also run each
block's shortest bench once at five crossings that the specification's ranges allow, with the
extracted LNA and the schematics of the other blocks, and lna_cmrr beside them since the
common-mode rejection depends on the drawn input nodes. `make crossings` runs them outside CI
through crossings/crossings.toml and writes every figure to doc/crossings.txt. The run below is
that of 2026-12-25 on the LNA with the hold gate in its settle path and the mirrored input nodes,
and with lna_stb solving its operating points at gmin 1e-12 S. The crossings hold no rows, so the
limits are compared here.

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
LNA gain, both modes              39.5 to 40.5 dB     39.94 dB (tt_passives_high)                     met
f_H, ECG                          at least 250 Hz     315 Hz (ff_passives_high)                       met
f_H, EMG                          at least 2000 Hz    2353 Hz (tt_passives_high)                      met
f_L, both modes                   at most 0.7 Hz      0.172 Hz (ff_hot_low_supply)                    met
OUT's DC level                    near VLNA           0.794 to 0.800 V                                met
LNA phase margin                  at least 60 deg     89.8 deg (tt_passives_low)                      met
margin with SETTLE high           at least 60 deg     77.8 deg (tt_passives_low)                      met
settle time, OUT within 10 mV     at most 5 ms        1.30 ms EMG (ff_passives_high)                  met
release offset                    at most 5 mV        0.94 mV ECG (ff_passives_high)                  met
common-mode rejection at 50 Hz    at least 80 dB      85.9 dB EMG (ss_passives_low)                   met
driver phase margin               at least 60 deg     74.7 deg (ff_hot_low_supply)                    met
reference start-up                at most 500 us      206 us (tt_passives_high)                       met
endpoint deviation, both rates    at most 2 LSB       1.07 LSB (ss_passives_low, ff_passives_high)    met
the same, own margin              at most 1.5 LSB     1.07 LSB (the same)                             met
first conversion after a step     at most 1 LSB       1 LSB (tt_passives_high, ff_passives_high)      met
================================  ==================  ==============================================  ========

At the end of lna_settle's run OUT stands at most 5.6 mV (ECG) and 6.3 mV (EMG) from rest, both
at ss_passives_low, and before the step at most 3.6 mV (ECG, ff_hot_low_supply). Both chains open
their switches 1.5 to 2.8 ms after SETTLE falls, ss_passives_low included.

Earlier runs
------------

In the run before this one the ECG chain ended 13.4 mV (ff_hot_low_supply) and 13.7 mV
(ff_passives_high) from rest with a release offset of 5.96 mV, because the hold devices of the
settle path turned on before the series switches were off (doc/failures/lna-settle-extracted.rst).
That run also had the EMG chain's switches at ss_passives_low opening 0.49 ms after SETTLE fell,
against 1.66 ms in the ECG chain. Every later run opened them after 1.69 ms, and the cause of the
earlier figure was not found. The endpoint deviation, which read 1.53 LSB at ff_hot_low_supply
with the earlier comparator, reads at most 1.07 LSB. vcm_error_lsb reads 6.6 to 19.6 LSB, for the
record, since the held comparator reference makes the codes insensitive to it.
