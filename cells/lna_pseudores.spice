.subckt lna_pseudores A B

* FOUR BACK-TO-BACK PAIRS
* Each well is tied to its own source, never to VDD, so no junction is reverse biased at rest.
XMa1 mid1 mid1 A A sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diffusion for leakage
XMb1 mid1 mid1 node1 node1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 mid2 mid2 node1 node1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 mid2 mid2 node2 node2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3 mid3 mid3 node2 node2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3 mid3 mid3 node3 node3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa4 mid4 mid4 node3 node3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb4 mid4 mid4 B B sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lna_pseudores
