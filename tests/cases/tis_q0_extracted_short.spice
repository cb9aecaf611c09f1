* tis_q0 as extracted, VCM missing from its ports
.subckt tis_q0 INP INN CP CN VSS
X0 CN INN VCM VSS npn13g2 nx=2
X1 CP INP VCM VSS npn13g2 nx=2
.ends tis_q0
