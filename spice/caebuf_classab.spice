* caebuf_classab: level-shifted floating class-AB control
.subckt caebuf_classab VDD VSS VBN VBNC VBP VBPC A B T VGP VGN VABP VABN

* class-ab pair
* 3/4 of d2 and d4, because the recycling mirror at K = 3 delivers about 1.3 uA, not 2 uA,
* into the branch, and the pair must run near its replicas' density
XMABP VGN VABP T VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMABN T VABN VGN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* floating source
* biased like the class-ab pair; B sits up to 37 mV below VGN when cold, so a copy of
* MABN would take the whole branch and cut off the pmos, leaving A a slow node.
* Half of MABN keeps a fifth of the branch or more in the pmos at every corner
XMFN A VABN B VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* 14/6 of MABP, wide enough that its share holds A 10 to 60 mV under T
XMFP B VABP A VDD sky130_fd_pr__pfet_01v8 W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* slew-recovery clamp
* a follower from VDD with its gate on T. When M5 runs dry in a falling slew it holds A one
* threshold (about 0.8 V with the body effect) under T instead of letting it fall 1.1 V to B,
* and keeps the floating source and the summing mirror carrying current, so the branch recovers
* without a recharge that decides where the falling step lands. It acts only where T less that
* threshold stays above B, which it does not at ss, -40 C. At rest A sits within 50 mV of T and
* the clamp is off. W 1 at L 0.5 passes the floating source's current and adds little to T
XMCA VDD T A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift
* 1 uA, L 0.15 for a small Vsg, body on its source in its own well to drop the body effect;
* the level-shift source and sink inject their mismatch and noise into T, so they carry the
* least current that keeps the Md pole above 12 MHz
XMD VGP VGP T T sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one pmos unit, 1 uA into T
XMLS NLS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMLSC T VBPC NLS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one nmos unit, 1 uA out of VGP, cascoded so that its drain sits near the
* other sinks' and its current matches the source's
XMLKC VGP VBNC NLK VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLK NLK VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* pmos replica chain
* two pmos units feed H
XMH H VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* replica of MP at 1/7, sets the output idle current near 13 uA
XD1 G1 G1 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* replica of Md at its width and current
XMDR G1 G1 H H sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of MABP at 1 uA
XD2 VABP VABP H VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two nmos units out of G1, one out of VABP
XMG1 G1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMAP VABP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* nmos replica stack
* one pmos unit, 1 uA
XMAN VABN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* replica of MABN at 1 uA
XD4 VABN VABN G3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of MN at 1/10
XD3 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends caebuf_classab
