* caebuf_rfc: recycling folded-cascode input stage, K = 3, with its summing circuit
.subckt caebuf_rfc VDD VSS INP INN VBN VBNC VBPC A B T VGN

* tail
* four nmos units, I_T = 4 uA
XMT S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* input halves
* 1 uA in 8 um^2, weak inversion, gm/I near 18 per volt
XM1A F2 INP S VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM1B P1 INP S VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2A F1 INN S VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2B P2 INN S VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* recycling mirrors
* L 0.5 keeps the diode's Vsg low, so M1b and M2b keep their drain headroom at ss, -40 C
XM3B P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 3, three fingers of the diode's unit
XM3A F1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
XM4B P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4A F2 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* folding cascodes
* 2 uA idle, 12 uA in slew (K I_T)
XM5 A VBPC F1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XM6 T VBPC F2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16

* summing mirror
* two cascode units at VBNC
XM7 B VBNC N1 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM8 VGN VBNC N2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* density of d3 at the 1.45 uA the branch carries, so B sits at the level of VGN
XM9 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM10 N2 B VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends caebuf_rfc
