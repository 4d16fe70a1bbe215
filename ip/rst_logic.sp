* rst_logic: placeholder until its first cut lands
.subckt rst_logic VDD VSS good bgok done run nrst hys
rleak VDD VSS 100meg
.ends rst_logic
