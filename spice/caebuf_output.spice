* caebuf_output: common-source class-AB output with Miller compensation
.subckt caebuf_output VDD VSS T VGP VGN OUT

* output devices
* about seven times d1, 13 uA idle, weak inversion up to the 40 uA slew peak
XMP OUT VGP VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* ten fingers of d3
XMN OUT VGN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* miller compensation
* about 11 kohm, above 1/gm_out, puts the zero in the left half-plane near p2
XRZP T ZP VSS sky130_fd_pr__res_high_po w=0.69 l=24
* 3 pF in two plates, bottom plates on OUT, fu near 2 MHz well below the output pole
XCCP1 ZP OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCCP2 ZP OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XRZN VGN ZN VSS sky130_fd_pr__res_high_po w=0.69 l=24
XCCN1 ZN OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCCN2 ZN OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
.ends caebuf_output
