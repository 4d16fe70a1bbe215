* comp: placeholder until its first cut lands
.subckt comp VDD VSS inp inn out nb pb
rleak VDD VSS 100meg
.ends comp
