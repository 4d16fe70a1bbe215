* three rhigh units as Magic writes them: bodies b1 and b2 float (Rfloat marks),
* b3 is marked too but is X2's bulk terminal, tied to a real net, so it stays
.subckt three VDD VSS tap
X0 VDD n1 VSS rhigh l=20u w=1.4u b=0
X1 n1 tap VSS rhigh l=20u w=1.4u b=0
X2 tap VSS b3 rhigh l=20u w=1.4u b=0
C0 VDD VSS 1e-15
C1 n1 VSS 2f
C2 n1 tap 0.5e-15
C3 b1 VSS 3.6e-15
C4 b1 n1 2e-16
C5 b1 b2 1e-16
C6 b2 VSS 3.6e-15
C7 b3 VSS 3.6e-15
Rfloat0 b1 0 1e15
Rfloat1 b2 0 1e15
Rfloat2 b3 0 1e15
.ends three
