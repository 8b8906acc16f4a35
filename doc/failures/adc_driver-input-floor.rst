adc_driver stuck above 0.2 V at low input
=========================================

The first driver had its lvt input pair with the wells on the tail node, W = 400 um and
L = 1 um. A DC sweep of the unity-gain follower showed OUT 54 mV above IN at 0.15 V at tt and
160 mV above at ff_hot. The slope at 0.15 V was 0.29 (0.03 at ff_hot), so the lower end of the
ADC range was lost.

The diode side of the pair drains into the NMOS mirror diode at about 0.43 V. With the body on
the source, the pair's VSG was only 0.24 V, so at 0.15 V in the tail sat at 0.4 V and the
diode-side transistor had no VSD left.

The wells now go to VDD. At low input the body effect raises VSG, which keeps the pair saturated,
and near the top of the range it falls again, where the tail needs the room. The pair is now
200 um by 2 um and the mirror 8 um by 8 um. OUT follows from 0.15 to 1.05 V at every corner with
a slope of 0.96 to 0.99. The error is +5.3 to +5.9 mV at 0.15 V and -8.5 to -9.0 mV at 1.05 V,
almost all of it linear gain error from a loop gain near 70.
