* inverting gain of -1 around the reference, two res_high_po of 100 kohm
.subckt application input inn out ref
* 0.69 um wide and 211.21 um long for 100.0 kohm at tt and 27 C, body in the
* generator's n-well guard ring, which is biased from the quiet reference
xr1 input inn ref sky130_fd_pr__res_high_po_0p69 l=211.21
* equal to xr1, so the gain stays -1 at every process and temperature
xr2 inn out ref sky130_fd_pr__res_high_po_0p69 l=211.21
.ends application
