Operating point does not close at low gmin
==========================================

With gmin at 1e-20 S, lna_ac at tt ended in dynamic gmin, true gmin and source stepping failures.
ngspice then took a transient operating point, and OUT read a few mV instead of 0.8 V, with the
gain printed as -58 dB. A scratch deck with only one stack between a 0.8 V source and a 20 pF
capacitor failed the same way at tt, while it closed at ff_hot and with L = 0.15 um.

At tt each stack device conducts about 1e-14 S at rest, and less than 1e-16 S at ss_cold. Newton
steps on the stack nodes then move by more than the default vntol of 1 uV from one iteration to
the next, so the solution is never accepted. Neither pivtol, abstol, itl1, rshunt, KLU nor a
nodeset at the exact solution helped.

Every LNA deck now sets vntol to 10 mV. The operating point then closes at tt and at both hot
corners, and OUT rests within 18 mV of VLNA. At ss_cold it still fails, so each deck checks that
the non-inverting input sits within 20 mV of VLNA and otherwise solves again at gmin 1e-12. That
only adds conductance across the stacks, so f_L at ss_cold is an upper bound (0.085 Hz). Each
run log says which gmin was used. The gmin sweep shows f_L moving by 0.7 percent at tt and under
0.01 percent at ss_hot and ff_hot between 1e-20 and 1e-21 S.
