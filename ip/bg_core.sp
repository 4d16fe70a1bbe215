* bg_core: placeholder until its first cut lands
.subckt bg_core VDD VSS pg va vb vbg
rleak VDD VSS 100meg
.ends bg_core
