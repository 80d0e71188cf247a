* caebuf_rfc, extracted by Magic
.subckt caebuf_rfc VDD VSS
.ends caebuf_rfc
