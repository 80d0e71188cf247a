* caebuf_bias, written by hand with no layout
.subckt caebuf_bias VDD VSS
.ends caebuf_bias
