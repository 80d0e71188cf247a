* caebuf_bias: wide-swing cascode bias from a 1 uA reference
.subckt caebuf_bias VDD VSS IREF VBN VBNC VBP VBPC

* nmos reference
* keeps the pin and the VBN net apart as the block's ports list them, about 1 kohm, 1 mV at 1 uA
XRIREF IREF VBN VSS sky130_fd_pr__res_high_po w=0.69 l=2
* unit nmos source, W 5 L 1 per uA, near weak inversion for a low drain voltage
XMR1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos reference
* one nmos unit, 1 uA
XMR2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* unit pmos source, W 10 L 1 per uA
XMR3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos cascode gate
* one pmos unit, 1 uA
XMR4 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 1/16 of the W 8 L 1 cascode per uA, leaves 0.1 to 0.14 V on the device below each cascode
XMR5 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode gate
* one nmos unit, 1 uA
XMR6 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W/L 1/32 of the W 16 L 0.5 cascode per uA, splits VDD - V(T) between fold source and cascode
XMR7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caebuf_bias
