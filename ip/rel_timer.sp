* rel_timer: placeholder until its first cut lands
.subckt rel_timer VDD VSS run done
rleak VDD VSS 100meg
.ends rel_timer
