* caebuf: micropower rail-to-rail output buffer
.subckt caebuf VDD VSS INP INN OUT EN IREF
xbias VDD VSS IREF VBN VBNC VBP VBPC caebuf_bias
xrfc VDD VSS INP INN VBN VBNC VBPC A B T VGN caebuf_rfc
xab VDD VSS VBN VBNC VBP VBPC A B T VGP VGN VABP VABN caebuf_classab
xout VDD VSS T VGP VGN OUT caebuf_output
xpd VDD VSS EN VBN VBNC VBP VBPC VABP VABN T VGP VGN B caebuf_pd

* wiring between the blocks
* routes of a placement with caebuf_bias above caebuf_rfc on the left, caebuf_classab in
* the middle and caebuf_output on the right, at about 0.12 fF per um of metal 2; the wiring
* inside the four drawn blocks comes from their extracted netlists
CWT T VSS 8f
CWVGP VGP VSS 5f
CWVGN VGN VSS 8f
CWA A VSS 4f
CWB B VSS 4f
CWOUT OUT VSS 10f
CWINP INP VSS 4f
CWINN INN VSS 4f
CWVBN VBN VSS 12f
CWVBNC VBNC VSS 12f
CWVBP VBP VSS 12f
CWVBPC VBPC VSS 12f
CWVABP VABP VSS 6f
CWVABN VABN VSS 6f
.ends caebuf
