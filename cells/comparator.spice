.subckt comparator VDD VSS INP INN CLK OUTP OUTN

* CLOCK
XMCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, drives tail and resets
XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* TAIL
XMTAIL TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ full drive, decides within 20 ns at tt

* INPUT PAIR
XMINP DRP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 um2, offset sigma near 3 mV
XMINN DRN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 um2, offset sigma near 3 mV

* INTEGRATING CAPACITORS
* The noise is set by the drain capacitance and the pair's inversion level, not by the current,
* so the tail stays strong and the decision short, which keeps the transient benches fast.
XCIP DRP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ about 75 fF, input noise under 0.25 mV rms
XCIN DRN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ about 75 fF, input noise under 0.25 mV rms

* LATCH
XMLPP LATP LATN DRP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
XMLPN LATN LATP DRN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
XMLNP LATP LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ regeneration
XMLNN LATN LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ regeneration

* RESET
XMRDP DRP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRDN DRN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRLP LATP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRLN LATN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* The side whose input is lower draws more current, so LATN rises when INP > INN.
* BUFFERS
XMBPP SETB LATN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, equal load on both latch nodes
XMBPN SETB LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMBNP RSTB LATP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMBNN RSTB LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* SR LATCH
XMSP1 OUTP SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMSP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMSN1 OUTP SETB SMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMSN2 SMID OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRP1 OUTN RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRP2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRN1 OUTN RSTB RMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMRN2 RMID OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

.ends comparator
