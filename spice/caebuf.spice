* caebuf: micropower rail-to-rail output buffer
.subckt caebuf VDD VSS INP INN OUT EN IREF
xbias VDD VSS IREF VBN VBNC VBP VBPC caebuf_bias
xrfc VDD VSS INP INN VBN VBNC VBPC A B T VGN caebuf_rfc
xab VDD VSS VBN VBP VBPC A B T VGP VGN VABP VABN caebuf_classab
xout VDD VSS T VGP VGN OUT caebuf_output
xpd VDD VSS EN VBN VBNC VBP VBPC VABP VABN T VGP VGN B caebuf_pd

* estimated wiring, before extraction
CWT T VSS 20f
CWVGP VGP VSS 20f
CWVGN VGN VSS 20f
CWA A VSS 10f
CWB B VSS 10f
CWOUT OUT VSS 50f
CWINP INP VSS 10f
CWINN INN VSS 10f
CWVBN VBN VSS 20f
CWVBNC VBNC VSS 20f
CWVBP VBP VSS 20f
CWVBPC VBPC VSS 20f
CWVABP VABP VSS 10f
CWVABN VABN VSS 10f
.ends caebuf
