* caebuf_pd: power-down switches on EN
.subckt caebuf_pd VDD VSS EN VBN VBNC VBP VBPC VABP VABN T VGP VGN B

* enable buffer
* minimum width, EN timing is not critical
XMEN1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 5x the nfet, lifts the EN threshold toward VDD/2
XMEN1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width, EN timing is not critical
XMEN2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* turns the five pfet clamps off within 3 ns
XMEN2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamps to VSS
* sinks a running 1 uA reference within 4 mV of VSS
XMCBN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, holds only leakage
XMCBNC VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, holds only leakage
XMCABN VABN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, adds 0.3 to 0.37 fF to VGN
XMCGN VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, holds only leakage
XMCB B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamps to VDD
* minimum width, holds only leakage
XMCBP VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, holds only leakage
XMCBPC VBPC ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, L 0.5 keeps leakage low with 1.6 V across it
XMCABP VABP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, adds 0.26 to 0.3 fF to T
XMCT T ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, adds 0.22 to 0.25 fF to VGP
XMCGP VGP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends caebuf_pd
