* three rhigh units in series, each with its poly body extracted as a floating net, as Magic
* writes them; the middle body fb also couples to the passing net a
.subckt string a VSS
X0 a m1 VSS rhigh l=20u w=1.4u b=0
X1 m1 m2 VSS rhigh l=20u w=1.4u b=0
X2 m2 VSS VSS rhigh l=20u w=1.4u b=0
Cw0 a VSS 1e-15
Cw1 VSS fa 3e-15
Cw2 fa a 5e-17
Cw3 fa m1 5e-17
Cw4 fa fb 2e-16
Cw5 VSS fb 3e-15
Cw6 fb m1 5e-17
Cw7 fb m2 5e-17
Cw8 fb a 3e-16
Cw9 VSS fc 3e-15
Cw10 fc m2 5e-17
Rfloat0 fa 0 1e15
Rfloat1 fb 0 1e15
Rfloat2 fc 0 1e15
.ends string
