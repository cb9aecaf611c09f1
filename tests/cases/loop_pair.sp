* Two equal loops of ideal elements, P and N, written for the tests of benches/loop.py (Tian's probe in
* differential and common mode): each side the amplifier of loop_vccs.sp without its reverse VCCS, each
* output also driven by the other side's input (gx, cross-coupled), and the two inputs returned through rin
* to a common node c with rc to ground. The test joins ap to bp and an to bn through the bench's probes
* and gives gm, gx, rin, rc, cin, rout, cout. In differential mode c holds still and the loop gain is
* (gm - gx) over the admittances 1/rout + s cout and 1/rin + s cin; in common mode it is (gm + gx) over
* 1/rout + s cout and 1/(rin + 2 rc) + s cin.
rinp bp c {rin}
cinp bp 0 {cin}
gampp ap 0 bp 0 {gm}
gxp ap 0 bn 0 {gx}
routp ap 0 {rout}
coutp ap 0 {cout}
rinn bn c {rin}
cinn bn 0 {cin}
gampn an 0 bn 0 {gm}
gxn an 0 bp 0 {gx}
routn an 0 {rout}
coutn an 0 {cout}
rc c 0 {rc}
