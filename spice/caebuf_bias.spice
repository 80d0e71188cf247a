* caebuf_bias: wide-swing cascode bias from a 1 uA reference
.subckt caebuf_bias VDD VSS IREF VBN VBNC VBP VBPC FAST

* nmos reference
* keeps the pin and the VBN net apart as the block's ports list them, about 1 kohm, 1 mV at 1 uA
XRIREF IREF VBN VSS sky130_fd_pr__res_high_po w=0.69 l=2
* unit nmos source, W 10 L 2 per uA in two fingers of W 5, near weak inversion for a low drain
* voltage; four times the area of W 5 L 1 halves the threshold sigma and flicker noise of the
* level-shift path. Every copy keeps fingers of W 5, since the kit's threshold depends on the
* finger width. The reference is the two fingers as separate devices, and in fast mode the
* gate of the second goes to VSS, so the first carries IREF alone and every unit runs at 2 uA
XMR1A NR1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1B NR1 GR1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
* switched in with XMR7B, so that XMR4 and XMR4B copy XMR7 and XMR7B in either mode
XMR4B VBNC GR7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W/L 1/24 of the W 8 L 1 cascode per uA, leaves 0.1 V or more on the device below each
* cascode in most mismatch samples
XMR5 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switched in by FAST. Half of XMR5, so that VBNC rises by about as much as the cascodes' Vgs at
* 2 uA: each nmos unit keeps 59 mV or more and each device above a cascode 51 mV at the five corners
XMR5B VBNC GR5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode gate
* one nmos unit, 1 uA
XMR6 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* W/L 1/23 of the W 16 L 0.5 cascode per uA, splits VDD - V(T) between fold source and cascode,
* 50 mV or more of saturation margin on each and on the level-shift source at every corner
XMR7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* switched in by FAST. VDD - V(T) is held by the class-ab loop, so the cascodes' extra Vgs at
* 2 uA comes out of the pmos unit below or the device above. W/L 0.26, a fifth of XMR7, splits it
* so that both keep 37 mV or more at ss on the schematic; a full copy of XMR7 left the units 16 mV
XMR7B VBPC GR7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mode buffer
* schmitt trigger on the pin, so that FASTB turns over within about 20 ns however slowly the
* pin moves. An inverter there left both the pass and the shunt switches half on through a slow
* edge, which shorted VBN, VBNC and VBPC to the rails
XMFS1N1 NFSN FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS1N2 FASTB FAST NFSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS1NF VDD FASTB NFSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS1P1 NFSP FAST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS1P2 FASTB FAST NFSP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 1 sets the falling threshold at 0.28 to 0.41 of VDD over the corners
XMFS1PF VSS FASTB NFSP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS2N FASTI FASTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS2P FASTI FASTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mode switches
* gates only, so no switch carries DC current. VBN sits under 0.6 V, where an nfet alone passes it
XMSR1 GR1 FASTB VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR1G GR1 FASTI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VBNC and VBPC sit near mid-rail, so each passes through a full transmission gate
XMSR5N GR5 FASTI VBNC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR5P GR5 FASTB VBNC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR5G GR5 FASTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR7N GR7 FASTI VBPC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR7P GR7 FASTB VBPC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR7G GR7 FASTI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends caebuf_bias
