* bg_start: placeholder until its first cut lands
.subckt bg_start VDD VSS pg pb bs bgok
rleak VDD VSS 100meg
.ends bg_start
