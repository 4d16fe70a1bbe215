* bias: placeholder until its first cut lands
.subckt bias VDD VSS bs nb pb
rleak VDD VSS 100meg
.ends bias
