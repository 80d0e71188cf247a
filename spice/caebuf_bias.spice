* caebuf_bias: wide-swing cascode bias from a 1 uA reference
.subckt caebuf_bias VDD VSS IREF VBN VBNC VBP VBPC

* nmos reference
* keeps the pin and the VBN net apart as the block's ports list them, about 1 kohm, 1 mV at 1 uA
XRIREF IREF VBN VSS sky130_fd_pr__res_high_po w=0.69 l=2
* unit nmos source, W 10 L 2 per uA in two fingers of W 5, near weak inversion for a low drain
* voltage; four times the area of W 5 L 1 halves the threshold sigma and flicker noise of the
* level-shift path. Every copy keeps fingers of W 5, since the kit's threshold depends on the
* finger width
XMR1 NR1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* one cascode unit at VBNC, so the reference sees the drain voltage of every cascoded sink
XMR1C VBN VBNC NR1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos reference
* one nmos unit, 1 uA; sets VBP and with it the level-shift source, so its own
* mismatch and noise reach the input
XMR2 NR2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMR2C VBP VBNC NR2 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit pmos source, W 20 L 2 per uA in two fingers of W 10, four times the area for the same
* reason as the nmos unit
XMR3 NR3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* one cascode unit at VBPC, as above for the cascoded pmos sources
XMR3C VBP VBPC NR3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos cascode gate
* copy of XMR7 at 1 uA, gate on VBPC rather than VBP so that no loop through the
* VBP reference can hold every branch off
XMR4 VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* W/L 1/24 of the W 8 L 1 cascode per uA, leaves 0.1 V or more on the device below each
* cascode in most mismatch samples
XMR5 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode gate
* one nmos unit, 1 uA
XMR6 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* W/L 1/23 of the W 16 L 0.5 cascode per uA, splits VDD - V(T) between fold source and cascode,
* 50 mV or more of saturation margin on each and on the level-shift source at every corner
XMR7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends caebuf_bias
