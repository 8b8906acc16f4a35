Rest level read from OUT before the step
========================================

lna_settle first took OUT's rest level as OUT's own average just before the electrode step. At
tt that level read 801.2 mV in ECG and 805.8 mV in EMG, against 800.0 to 800.1 mV at the other
corners, and the EMG release offset read 3.4 mV.

The operating point at tt closes with vntol at 10 mV (see the note on the operating point at low
gmin), so the stack nodes stop short of their solution and OUT rests up to 18 mV from VLNA even
though the OTA's own offset is 24 uV. Measured against that level, the release offset mixes the
settle path's error with the solver's.

The bench now takes the rest level as VLNA plus the difference across the OTA's inputs, averaged
before the step. That is what the stacks would bring OUT to. It prints OUT's own distance from it
as before_step_ecg_mv and before_step_emg_mv for the record. With that rest level the first
settle path read 1.8 mV (ECG) and 2.3 mV (EMG) at tt.
