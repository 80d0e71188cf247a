* caebuf_pd
.subckt caebuf_pd VDD VSS
.ends caebuf_pd
