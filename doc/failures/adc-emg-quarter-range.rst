Quarter-range pattern in the endpoint deviation at 128 kHz
==========================================================

On the first-cut converter adc_dc read an endpoint deviation of 1.2 LSB at 128 kHz and tt, in a
pattern that repeated every few levels, and 0.8 LSB at 16 kHz. The pattern is the quantisation
of the sixteen single conversions. Its size at 128 kHz came from an offset of 0.29 LSB between
the two rates, which the held comparator reference has since removed.

Quantisation of single conversions
----------------------------------

Each code is one conversion, so it is the level's analog value truncated. The levels are 60 mV
apart, 60.3 to 60.4 codes at the measured gains, so the fraction of a code moves by 0.3 to 0.4
from one level to the next, and the truncation error traces a sawtooth that wraps every two to
four levels, a quarter of the range or less. With both endpoints truncated as well, the deviation from
the endpoint line can read up to about 1 LSB more than the analog bow. Where the fractions fall
depends on the offset and gain to a fraction of an LSB, so any sub-LSB shift of the transfer
changes the figure.

To separate the two, scratch runs of the converter at tt read TOP against the comparator's
reference after the last decision of each judged conversion. The residue, in LSB at TOP (VREF over
about 1261 units, the array's 1228 and its wire and switch capacitance), added to the code gives
the level's analog value (schematic, build/adc/dr19). The driver's own .dc
sweep over the same levels is beside it.

First cut
---------

The same blocks as the first-cut commit, at 16 kHz and 128 kHz (res_first16_tt and res_first_tt
in build/adc/dr19), deviations in LSB:

=========  ============  ============  ==============  ==============  ==========
level (V)  codes 16 kHz  codes 128 kHz  analog 16 kHz  analog 128 kHz  driver .dc
=========  ============  ============  ==============  ==============  ==========
0.15       0.00          0.00           0.00            0.00            0.00
0.21       -0.40         -0.40          -0.40           -0.40           -0.41
0.27       0.20          -0.80          -0.55           -0.54           -0.55
0.33       -0.20         -1.20          -0.60           -0.60           -0.61
0.39       -0.60         -0.60          -0.61           -0.61           -0.63
0.45       0.00          -1.00          -0.60           -0.59           -0.62
0.51       -0.40         -0.40          -0.56           -0.56           -0.59
0.57       -0.80         -0.80          -0.52           -0.51           -0.55
0.63       -0.20         -0.20          -0.46           -0.46           -0.50
0.69       0.40          -0.60          -0.40           -0.40           -0.44
0.75       0.00          0.00           -0.34           -0.34           -0.37
0.81       -0.40         -0.40          -0.27           -0.27           -0.31
0.87       0.20          0.20           -0.22           -0.22           -0.23
0.93       -0.20         -0.20          -0.16           -0.16           -0.16
0.99       0.40          -0.60          -0.09           -0.09           -0.08
1.05       0.00          0.00           0.00            0.00            0.00
largest    0.80          1.20           0.61            0.61            0.63
=========  ============  ============  ==============  ==============  ==========

The analog transfer is the same at both rates and is the driver's bow. Five levels converted one
code lower at 128 kHz, because the whole transfer sat 0.29 LSB lower there. The first-cut
comparator compared TOP with VCM itself, and at 128 kHz VCM moved by about 0.3 LSB within every
clock cycle and did not settle within a 3.9 us half period. At the fall of SAMPLE_TOP it stood
0.19 LSB above its value during the decisions, the same at every level, while at 16 kHz it had
settled. The top plate thus sampled one VCM and was compared with another.

The comparator now compares TOP with TOP_REF, sampled from VCM on the same edge (see the note on
the first conversion after a large step), which removed this offset. No further change was made
for the pattern, since what remains is quantisation.

Today
-----

With the current blocks adc_dc gives the same code at both rates for every level at tt
(build/adc/dr19_base), so the pattern is the same at 16 kHz and 128 kHz. The residue at 128 kHz
(res_base_tt in build/adc/dr19) gives an analog bow of 0.47 LSB, and the driver's .dc sweep
0.48 LSB with the same shape within 0.01 LSB a level. The bow at ff_hot is 0.62 LSB from the
driver's .dc sweep. Both are within the 0.8 LSB of bow on which the SNDR budget's static share
rests.

=========  ==================  ==============  ==========  =========================  ===============
level (V)  codes, both rates   analog 128 kHz  driver .dc  codes, resized comparator  analog, resized
=========  ==================  ==============  ==========  =========================  ===============
0.15       0.00                0.00            0.00        0.00                       0.00
0.21       -0.27               -0.27           -0.27       -0.27                      -0.26
0.27       -0.53               -0.39           -0.39       -0.53                      -0.38
0.33       -0.80               -0.44           -0.45       -0.80                      -0.44
0.39       -0.07               -0.47           -0.47       -1.07                      -0.46
0.45       -0.33               -0.47           -0.48       -0.33                      -0.46
0.51       -0.60               -0.46           -0.47       -0.60                      -0.45
0.57       0.13                -0.44           -0.45       -0.87                      -0.42
0.63       -0.13               -0.40           -0.41       -0.13                      -0.39
0.69       -0.40               -0.36           -0.37       -0.40                      -0.34
0.75       0.33                -0.31           -0.32       -0.67                      -0.29
0.81       0.07                -0.25           -0.27       0.07                       -0.24
0.87       0.80                -0.19           -0.21       -0.20                      -0.18
0.93       0.53                -0.13           -0.14       0.53                       -0.12
0.99       0.27                -0.07           -0.07       0.27                       -0.06
1.05       0.00                0.00            0.00        0.00                       0.00
largest    0.80                0.47            0.48        1.07                       0.46
=========  ==================  ==============  ==========  =========================  ===============

The last two columns are with the resized comparator (adc_dc in build/adc/cmp1, residue
res_cmp1_tt in build/adc/dr19). Its codes are 1 to 2 LSB higher, because the first-cut
comparator decided about 2 LSB below the residue's value (see the note on the comparator's
noise). The analog bow is unchanged, but the sawtooth now falls so that the figure reads 1.07
LSB at both rates.

The figure at 128 kHz with the first resized comparator (adc_linearity_emg, schematic):

=======  ==============  ======================
corner   inl_128k_lsb    run
=======  ==============  ======================
tt       1.07            build/adc/cmp1
ss_cold  0.67            build/adc/cmp1_ss_cold
ss_hot   0.6             build/adc/cmp1_ss_hot
ff_hot   0.67            build/adc/cmp1_ff_hot
=======  ==============  ======================

The comparator was then resized once more, to a strong tail with larger drain capacitors (see
the note on the comparator's noise). With it a scratch adc_dc at tt reads 0.6 LSB at both rates.
The figures of every corner and of the mismatch run with the final cell are those of the
clean-clone CI in the README.

The endpoint deviation of sixteen single conversions at tt can read anywhere from about the
analog bow to the bow plus 1 LSB, depending on where the fractions fall, so 0.8 LSB at tt is not
a figure it can hold with margin. No row at 0.8 LSB was set on it.
