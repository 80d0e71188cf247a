* caebuf_rfc: recycling folded-cascode input stage, K = 3, with its summing circuit
.subckt caebuf_rfc VDD VSS INP INN VBN VBNC VBPC A B T VGN

* tail
* four nmos units, I_T = 4 uA
XMT S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* input halves
* 1 uA in 16 um^2, weak inversion, four fingers each for the common-centroid array
XM1A F2 INP S VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XM1B P1 INP S VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XM2A F1 INN S VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XM2B P2 INN S VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* recycling mirrors
* W 8 a finger at L 0.35 keeps the diode's Vsg low, so M2b keeps 0.1 V at the first instant
* of a step at ss, -40 C
XM3B P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* K = 3, three fingers of the diode's unit
XM3A F1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.35 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XM4B P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM4A F2 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.35 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* folding cascodes
* 2 uA idle, 12 uA in slew (K I_T)
XM5 A VBPC F1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XM6 T VBPC F2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16

* summing mirror
* two cascode units at VBNC
XM7 B VBNC N1 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM8 VGN VBNC N2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 2.5 times the area of W 6 L 0.5 for less offset and flicker noise; W/L 3.3 at L 1.5 keeps B within
* 6 mV of VGN because the threshold falls with length, and the mirror pole near 50 MHz
XM9 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10 N2 B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends caebuf_rfc
