.subckt dco rst b1 b2 b3 b4 b5 b6 b7 c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vbp t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* RING
Xnode0 p0 p3 p2 p4 rst vdd c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode1 p1 p4 p3 p5 rst vdd c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode2 p2 p5 p4 p6 rst vdd c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode3 p3 p6 p5 p7 rst vdd c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode4 p4 p7 p6 p0 vss rstb c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode5 p5 p0 p7 p1 vss rstb c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode6 p6 p1 p0 p2 vss rstb c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode
Xnode7 p7 p2 p1 p3 vss rstb c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss dconode

* BAND BANKS
Xband0 p0 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband1 p1 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband2 p2 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband3 p3 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband4 p4 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband5 p5 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband6 p6 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband
Xband7 p7 b1 b2 b3 b4 b5 b6 b7 vdd vss dcoband

* SUPPLY AND RESET
Xhead vbp rst vr vdd vss dcohead
Xrst rst rstb vdd vss dcorst

* PHASE TAPS
Xtap0 p0 t0 vdd vss tapbuf
Xtap1 p1 t1 vdd vss tapbuf
Xtap2 p2 t2 vdd vss tapbuf
Xtap3 p3 t3 vdd vss tapbuf
Xtap4 p4 t4 vdd vss tapbuf
Xtap5 p5 t5 vdd vss tapbuf
Xtap6 p6 t6 vdd vss tapbuf
Xtap7 p7 t7 vdd vss tapbuf

* WIRES
Cp0 p0 vss {0.15f*wirescale}
Cp1 p1 vss {0.15f*wirescale}
Cp2 p2 vss {0.15f*wirescale}
Cp3 p3 vss {0.15f*wirescale}
Cp4 p4 vss {0.15f*wirescale}
Cp5 p5 vss {0.15f*wirescale}
Cp6 p6 vss {0.15f*wirescale}
Cp7 p7 vss {0.15f*wirescale}
Ct0 t0 vss {1.5f*wirescale}
Ct1 t1 vss {1.5f*wirescale}
Ct2 t2 vss {1.5f*wirescale}
Ct3 t3 vss {1.5f*wirescale}
Ct4 t4 vss {1.5f*wirescale}
Ct5 t5 vss {1.5f*wirescale}
Ct6 t6 vss {1.5f*wirescale}
Ct7 t7 vss {1.5f*wirescale}
Crst rst vss {0.15f*wirescale}
Cvr vr vss {0.15f*wirescale}
Crstb rstb vss {0.15f*wirescale}
Cvbp vbp vss {0.15f*wirescale}
Cb1 b1 vss {0.15f*wirescale}
Cb2 b2 vss {0.15f*wirescale}
Cb3 b3 vss {0.15f*wirescale}
Cb4 b4 vss {0.15f*wirescale}
Cb5 b5 vss {0.15f*wirescale}
Cb6 b6 vss {0.15f*wirescale}
Cb7 b7 vss {0.15f*wirescale}
Cc0 c0 vss {0.15f*wirescale}
Cc1 c1 vss {0.15f*wirescale}
Cc2 c2 vss {0.15f*wirescale}
Cc3 c3 vss {0.15f*wirescale}
Cc0b c0b vss {0.15f*wirescale}
Cc1b c1b vss {0.15f*wirescale}
Cc2b c2b vss {0.15f*wirescale}
Cc3b c3b vss {0.15f*wirescale}
Cf0 f0 vss {0.15f*wirescale}
Cf1 f1 vss {0.15f*wirescale}
Cf2 f2 vss {0.15f*wirescale}
Cf3 f3 vss {0.15f*wirescale}
Cf4 f4 vss {0.15f*wirescale}
Cf5 f5 vss {0.15f*wirescale}
Cf0b f0b vss {0.15f*wirescale}
Cf1b f1b vss {0.15f*wirescale}
Cf2b f2b vss {0.15f*wirescale}
Cf3b f3b vss {0.15f*wirescale}
Cf4b f4b vss {0.15f*wirescale}
Cf5b f5b vss {0.15f*wirescale}
.ends
