model parameters of the cdac: each capacitor's share of the top plate at this corner and sample
* With TOP floating, a small signal on a bottom plate appears on TOP as that capacitor's share
* of everything on TOP. The comparator loads TOP and TOP_REF as in the channel. Shares are read
* from v(top) - v(top_ref), since the comparator sees the difference, so coupling into the held
* reference plate counts against a bit's weight.

* SUPPLIES AND INPUT
Vdd vdd 0 {vdd}
Vref vref 0 dc {vref} ac 0
Vcm vcm 0 dc {vref/2}
Vin in 0 dc {vref/2} ac 0
Vclk clk 0 0

* PHASES AND BITS
Vsample_top sample_top 0 0
Vsample_in sample_in 0 0
Vb9 b9 0 0
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

* ARRAY AND COMPARATOR
Xdac vdd 0 vref vcm in top top_ref sample_top sample_in b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
Xcmp vdd 0 top_ref top clk comp comp_b comparator
Cwire_in in 0 60f   $ wire estimate, driver to array bottom switches

* UNIT PROBE
Vunit unit 0 dc 0 ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

.control
set num_threads=1
save top top_ref vdd i(vunit)
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

* SAMPLING
* Every bottom plate follows IN, and TOP takes the sampled share.
alter @vsample_in[dc] = $vdd_v
alter @vin[acmag] = 1
ac lin 1 1k 1k
let sampled = real(v(top) - v(top_ref))
let unit_f = imag(-i(vunit))/(2*pi*1e3)
set sampled = "$&sampled"
set unit_f = "$&unit_f"
alter @vin[acmag] = 0
alter @vsample_in[dc] = 0

* CONVERSION
* The high range plate sits at VREF with every bit low; each bit in turn adds its own share.
alter @vref[acmag] = 1
ac lin 1 1k 1k
let range_high = real(v(top) - v(top_ref))
set range_high = "$&range_high"
set bit = 9
foreach source @vb9[dc] @vb8[dc] @vb7[dc] @vb6[dc] @vb5[dc] @vb4[dc] @vb3[dc] @vb2[dc] @vb1[dc] @vb0[dc]
  alter $source = $vdd_v
  ac lin 1 1k 1k
  let share = real(v(top) - v(top_ref)) - $range_high
  echo "parameter share_b$bit = $&share"
  alter $source = 0
  let next = $bit - 1
  set bit = "$&next"
end

if $sampled > 0.5 and $range_high > 0.01 and $unit_f > 1e-15
  echo "parameter share_sampled = $sampled"
  echo "parameter share_range_high = $range_high"
  echo "parameter unit_f = $unit_f"
end
quit 0
.endc
.end
