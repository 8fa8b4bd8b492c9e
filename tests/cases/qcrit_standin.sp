* ==========================================================================
* qcrit_standin.sp  Ideal C-element stand-in with one state node
* ==========================================================================

* Z takes !A from the set vector and is left on cz alone from 0.9 ns, so a
* charge q moves it by q/cz for good and Y = VDD - Z moves with it. The
* node is upset from a charge of 0.1 cz VDD on.
.subckt c2_standin A B Y VDD VSS Z
Bset  zset VSS V = v(VDD) - v(A)
Shold Z zset hold VSS closed
Vhold hold VSS pwl(0 1 0.85n 1 0.9n 0)
Cz    Z VSS {cz}
By    Y VSS V = v(VDD) - v(Z)
.model closed sw vt=0.5 vh=0 ron=1 roff=1e15
.ends
