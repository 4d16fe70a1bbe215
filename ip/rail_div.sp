* rail_div: placeholder until its first cut lands
.subckt rail_div VDD VSS tap hys
rleak VDD VSS 100meg
.ends rail_div
