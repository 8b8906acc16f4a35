Input pair out of headroom with pfet_01v8
=========================================

A characterisation deck of one pfet_01v8 with its well on the source, biased at 0.25 and 1 uA
with the gate at 0.8 V, gave VSG of 0.82 to 0.99 V at tt for W/L from 100/2 to 400/4. The pair
with its tail needs at most 0.7 V there, and VSG grows further at ss_cold, so the tail would have
sat in triode at 1.6 V.

The pair is pfet_01v8_lvt, 4 x 100/2 per side, with the wells on the tail. The same deck gives
VSG of 0.46 to 0.52 V at ss_cold and gm/ID of 21 to 23 /V, and the lvt device also has about
half the integrated flicker noise of pfet_01v8 at equal area. In the LNA at ss_cold the tail node
rests at 1.26 V, which leaves the tail legs 0.34 V.
