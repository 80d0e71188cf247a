* caebuf_output: common-source class-AB output with Miller compensation
.subckt caebuf_output VDD VSS T VGP VGN OUT FAST

* output devices
* about seven times d1, 13 uA idle, weak inversion up to the 40 uA slew peak
XMP OUT VGP VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* ten fingers of d3
XMN OUT VGN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* miller compensation
* about 11 kohm in two halves, above 1/gm_out, puts the zero in the left half-plane near p2
XRZP1 T ZPM VSS sky130_fd_pr__res_high_po w=0.69 l=12
XRZP2 ZPM ZP VSS sky130_fd_pr__res_high_po w=0.69 l=12
* 3 pF in two plates, bottom plates on OUT, fu near 2 MHz well below the output pole
XCCP1 ZP OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCCP2 ZP OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XRZN1 VGN ZNM VSS sky130_fd_pr__res_high_po w=0.69 l=12
XRZN2 ZNM ZN VSS sky130_fd_pr__res_high_po w=0.69 l=12
XCCN1 ZN OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCCN2 ZN OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25

* fast mode
* the output pole doubles with gm_out in fast mode while the zero would fall toward fu, so
* one half of each nulling resistor is shorted; the step at ss_hot then settles in 0.69 us
* rather than 0.84 us on the schematic
* schmitt trigger on the pin, as in caebuf_bias, so that both blocks switch at the same levels
XMFO1N1 NFON FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFO1N2 FASTB FAST NFON VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFO1NF VDD FASTB NFON VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFO1P1 NFOP FAST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFO1P2 FASTB FAST NFOP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFO1PF VSS FASTB NFOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFO2N FASTI FASTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFO2P FASTI FASTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T sits 0.3 V or more under VDD, so a pfet alone passes it
XMSZP ZPM FASTB ZP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VGN stays under 0.7 V, so an nfet alone passes it
XMSZN ZNM FASTI ZN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends caebuf_output
