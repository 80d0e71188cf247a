* caebuf_rfc
.subckt caebuf_rfc VDD VSS
.ends caebuf_rfc
