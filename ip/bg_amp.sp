* bg_amp: placeholder until its first cut lands
.subckt bg_amp VDD VSS inp inn out nb pb
rleak VDD VSS 100meg
.ends bg_amp
