.subckt adc_driver_core VDD VSS INP INN OUT IB

* TAIL
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16, one fifteenth of the tail
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 $ 1.5 uA, the array settles after a 0.9 V step at ss_cold

* INPUT PAIR
* The wells go to VDD, not to the tail. Body effect then raises VSG at low input, which keeps
* XM1 saturated above the mirror diode, and lowers it near the top of the range.
XM1 mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ gm/ID 21
XM2 OUT INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ gm/ID 21

* LOAD
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ near weak inversion, saturated at 0.15 V out at ff_hot
XM4 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ near weak inversion, saturated at 0.15 V out at ff_hot

* HOLD CAPACITOR
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22 $ 1 pF

CWIRE_TAIL tail VSS 5f $ wire estimate
CWIRE_MIRROR mirror VSS 5f $ wire estimate
CWIRE_OUT OUT VSS 20f $ wire estimate
.ends

* UNITY-GAIN BUFFER
.subckt adc_driver VDD VSS IN OUT IB
Xcore VDD VSS IN OUT OUT IB adc_driver_core
.ends
