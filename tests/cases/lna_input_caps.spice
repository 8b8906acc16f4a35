* lna, extracted by Magic
.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
X1 amp_n INN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 amp_p INP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 amp_n OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 amp_n VSS 40f
C1 VSS amp_n 2.5e-15
C2 amp_n INP 20f
C3 amp_p VSS 47f
C4 amp_p INN
+ 11f
C5 INN amp_n 990f
C6 INP amp_p 990f
C7 amp_p amp_n 36f
C8 INP VSS 1p
.ends
.subckt other amp_n VSS
C9 amp_n VSS 1p
.ends
