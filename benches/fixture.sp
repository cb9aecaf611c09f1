* Fixture of every TIS bench (clump: architecture, section 6). Not part of the block: the ideal parts
* live here only.
*   INP: the lit PD, a current source with AC 1 and DC ipdp, Cpd 38 fF, Rs 30 Ohm and a 150 pH bondwire,
*        and a 50 fF ESD stand-in with a clamp diode to VDD and one to VSS (no capacitance of their own),
*        so that the PD current has a path while VDD is off (design review F2)
*   INN: the same dummy PD with DC ipdn and no AC, and the same stand-in
*   OUTP, OUTN: 50 fF each, VGA1's input
* The PD DC currents are ipdp and ipdn times the current in vscale (1 A when iscale is at its DC value of
* 1): a bench may sweep iscale from 0 to 1 to reach a PD point by continuation, and leaves it at 1 for
* every analysis. The clamp diodes carry 1 Ohm so that ngspice's Newton steps stay bounded on them.
.subckt fixture inp inn outp outn vdd
ipd 0 pdp dc 0 ac 1
fpd 0 pdp vscale {ipdp}
cpdp pdp 0 38f
rsp pdp bwp 30
lbwp bwp inp 150p
cesdp inp 0 50f
dclp1 inp vdd dclamp
dclp2 0 inp dclamp
fpdn 0 pdn vscale {ipdn}
cpdn pdn 0 38f
rsn pdn bwn 30
lbwn bwn inn 150p
cesdn inn 0 50f
dcln1 inn vdd dclamp
dcln2 0 inn dclamp
clp outp 0 50f
cln outn 0 50f
iscale 0 sc dc 1
vscale sc 0 0
.model dclamp d is=1e-14 n=1 cjo=0 rs=1
.ends fixture
