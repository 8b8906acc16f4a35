* UNIT GROUPS
.subckt cdac_units4 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit, about 4.8 fF
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
.ends cdac_units4

.subckt cdac_units16 TOP BOT
X1 TOP BOT cdac_units4
X2 TOP BOT cdac_units4
X3 TOP BOT cdac_units4
X4 TOP BOT cdac_units4
.ends cdac_units16

.subckt cdac_units64 TOP BOT
X1 TOP BOT cdac_units16
X2 TOP BOT cdac_units16
X3 TOP BOT cdac_units16
X4 TOP BOT cdac_units16
.ends cdac_units64

.subckt cdac_units256 TOP BOT
X1 TOP BOT cdac_units64
X2 TOP BOT cdac_units64
X3 TOP BOT cdac_units64
X4 TOP BOT cdac_units64
.ends cdac_units256

* Range capacitor of 102 units. With 1024 array units the trip point is
* D = 1228 VIN / VREF - 102, centred on code 512 at VREF / 2.
.subckt cdac_units102 TOP BOT
X1 TOP BOT cdac_units64
X2 TOP BOT cdac_units16
X3 TOP BOT cdac_units16
X4 TOP BOT cdac_units4
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
.ends cdac_units102

* BIT SWITCH AND DRIVER
.subckt cdac_switch VDD VSS VREF IN BOT CONV CONV_B SAMP SAMP_B BIT

* tracking gate
* Standard devices leave both halves nearly off near 0.85 V at 1.6 V and 0 C (1.1 Mohm), and
* the MSB plate then lags the driver when TOP is released, so the gate is lvt.
XMTN BOT SAMP IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 22 kohm at worst with XMTP, 55 ns on the MSB plate
XMTP BOT SAMP_B IN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum lvt length

* bit inverter
XMIP BITB BIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
XMIN BITB BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum

* clocked inverter from VREF, open while sampling
XMRP BOT CONV_B REFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same resistance as the VSS path
XMRB REFP BITB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same resistance as the VSS path
XMGN BOT CONV GNDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
XMGB GNDN BITB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
.ends cdac_switch

.subckt cdac_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
.ends cdac_inv

.subckt cdac VDD VSS VREF VCM IN TOP TOP_REF SAMPLE_TOP SAMPLE_IN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0

* PHASES
* Tracking starts after the delayed copy of SAMPLE_IN rises and conversion
* after it falls, so no bottom plate ever ties IN to VREF or VSS.
X1 VDD VSS SAMPLE_IN SIB cdac_inv
XMDP SID SIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, a few ns of break before make
XMDN SID SIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, a few ns of break before make
XMSA1 SAMP_B SAMPLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMSA2 SAMP_B SID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum
XMSA3 SAMP_B SAMPLE_IN NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
XMSA4 NS SID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ minimum
X2 VDD VSS SAMP_B SAMP cdac_inv
XMCO1 NC SAMPLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ minimum
XMCO2 CONV SID NC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ minimum
XMCO3 CONV SAMPLE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum
XMCO4 CONV SID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum
X3 VDD VSS CONV CONV_B cdac_inv
X4 VDD VSS SAMPLE_TOP STB cdac_inv
X5 VDD VSS STB STOP cdac_inv

* TOP SWITCH
* Both terminals stay at 0.1 V or more, so the off switch sits at negative
* VGS. TOP drifts by about 0.14 mV per ms at ff_hot while it floats.
XMTOP TOP STOP VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, low leakage and injection

* COMPARATOR REFERENCE
* TOP_REF samples VCM through a copy of the top switch on the same STOP, onto a copy of the
* top plate's capacitance made of the same units. The comparator then sees TOP against the
* VCM of the same instant, whatever VCM does after the release, and the switch's injection,
* its leakage and the comparator's kickback move both inputs alike.
XMREF TOP_REF STOP VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of XMTOP
XCR1 TOP_REF VSS cdac_units256
XCR2 TOP_REF VSS cdac_units256
XCR3 TOP_REF VSS cdac_units256
XCR4 TOP_REF VSS cdac_units256
XCR5 TOP_REF VSS cdac_units64
XCR6 TOP_REF VSS cdac_units64
XCR7 TOP_REF VSS cdac_units64
XCR8 TOP_REF VSS cdac_units4
XCR9 TOP_REF VSS cdac_units4
XCR10 TOP_REF VSS cdac_units4   $ 1228 units, as on TOP

* BINARY ARRAY
XC9A TOP BOT9 cdac_units256
XC9B TOP BOT9 cdac_units256
XC8 TOP BOT8 cdac_units256
XC7A TOP BOT7 cdac_units64
XC7B TOP BOT7 cdac_units64
XC6 TOP BOT6 cdac_units64
XC5A TOP BOT5 cdac_units16
XC5B TOP BOT5 cdac_units16
XC4 TOP BOT4 cdac_units16
XC3A TOP BOT3 cdac_units4
XC3B TOP BOT3 cdac_units4
XC2 TOP BOT2 cdac_units4
XC1A TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
XC1B TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ unit
XC0 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4    $ unit

* RANGE AND DUMMY
XCRH TOP BOTHI cdac_units102
XCRL TOP BOTLO cdac_units102
XCD TOP BOTLO sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4   $ dummy unit

* BOTTOM SWITCHES
XS9 VDD VSS VREF IN BOT9 CONV CONV_B SAMP SAMP_B B9 cdac_switch
XS8 VDD VSS VREF IN BOT8 CONV CONV_B SAMP SAMP_B B8 cdac_switch
XS7 VDD VSS VREF IN BOT7 CONV CONV_B SAMP SAMP_B B7 cdac_switch
XS6 VDD VSS VREF IN BOT6 CONV CONV_B SAMP SAMP_B B6 cdac_switch
XS5 VDD VSS VREF IN BOT5 CONV CONV_B SAMP SAMP_B B5 cdac_switch
XS4 VDD VSS VREF IN BOT4 CONV CONV_B SAMP SAMP_B B4 cdac_switch
XS3 VDD VSS VREF IN BOT3 CONV CONV_B SAMP SAMP_B B3 cdac_switch
XS2 VDD VSS VREF IN BOT2 CONV CONV_B SAMP SAMP_B B2 cdac_switch
XS1 VDD VSS VREF IN BOT1 CONV CONV_B SAMP SAMP_B B1 cdac_switch
XS0 VDD VSS VREF IN BOT0 CONV CONV_B SAMP SAMP_B B0 cdac_switch
XSHI VDD VSS VREF IN BOTHI CONV CONV_B SAMP SAMP_B VDD cdac_switch
XSLO VDD VSS VREF IN BOTLO CONV CONV_B SAMP SAMP_B VSS cdac_switch

.ends cdac
