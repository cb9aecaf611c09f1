* tis_q0 in the form signoff extract writes it, ports in another order than tis_small.spice's schematic
.subckt tis_q0 INP INN CP CN VSS VCM
X0 CN INN VCM VSS npn13g2 nx=2
X1 CP INP VCM VSS npn13g2 nx=2
Cw0 INN INP 7.7e-16
Cw1 INP VSS 4.8e-15
Cw2 INN VSS 7.3e-15
.ends tis_q0
