* A single loop of ideal elements, written for the tests of benches/loop.py (Tian's probe against a hand
* calculation): a VCCS amplifier from its input b to its output a, with finite input and output
* impedance, and a reverse VCCS from a back to b (gr = 0: unilateral). The test joins a to b through the
* bench's probe (b the forward net, a the return net) and gives the parameters gm, gr, rin, cin, rout, cout.
* Cut at the probe, with both ends held at 0 V: I(a) = (1/rout + s cout) V(a) + gm V(b) and
* I(b) = gr V(a) + (1/rin + s cin) V(b), the currents that the probe drives into each side.
rin b 0 {rin}
cin b 0 {cin}
gamp a 0 b 0 {gm}
rout a 0 {rout}
cout a 0 {cout}
grev b 0 a 0 {gr}
