* caebuf: micropower rail-to-rail output buffer
.subckt caebuf VDD VSS INP INN OUT EN IREF FAST
xbias VDD VSS IREF VBN VBNC VBP VBPC FAST caebuf_bias
xrfc VDD VSS INP INN VBN VBNC VBPC A B T VGN caebuf_rfc
xab VDD VSS VBN VBNC VBP VBPC A B T VGP VGN VABP VABN caebuf_classab
xout VDD VSS T VGP VGN OUT FAST caebuf_output
xpd VDD VSS EN VBN VBNC VBP VBPC VABP VABN T VGP VGN B caebuf_pd
.ends caebuf
