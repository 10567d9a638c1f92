.subckt dcoband node b1 b2 b3 b4 b5 b6 b7 vdd vss

* FIXED LOAD
C0 node vss {104f*cscale} $ puts the top band near 8.1 GHz at tt, so the slow corner still passes 5.25 GHz

* SWITCHED ELEMENTS
* Element k is in while bk is high. The elements grow by 17.4 percent from b7 to b1, so every band step
* is about the same ratio.
C1 node x1 {129.9f*cscale}
N1 x1 b1 vss vss nmos_lvt l=20n nfin=130 delvtrand={mismatch*agauss(0, 0.025/sqrt(130), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C2 node x2 {110.7f*cscale}
N2 x2 b2 vss vss nmos_lvt l=20n nfin=111 delvtrand={mismatch*agauss(0, 0.025/sqrt(111), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C3 node x3 {94.3f*cscale}
N3 x3 b3 vss vss nmos_lvt l=20n nfin=94 delvtrand={mismatch*agauss(0, 0.025/sqrt(94), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C4 node x4 {80.3f*cscale}
N4 x4 b4 vss vss nmos_lvt l=20n nfin=80 delvtrand={mismatch*agauss(0, 0.025/sqrt(80), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C5 node x5 {68.4f*cscale}
N5 x5 b5 vss vss nmos_lvt l=20n nfin=68 delvtrand={mismatch*agauss(0, 0.025/sqrt(68), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C6 node x6 {58.3f*cscale}
N6 x6 b6 vss vss nmos_lvt l=20n nfin=58 delvtrand={mismatch*agauss(0, 0.025/sqrt(58), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps
C7 node x7 {49.6f*cscale}
N7 x7 b7 vss vss nmos_lvt l=20n nfin=50 delvtrand={mismatch*agauss(0, 0.025/sqrt(50), 1)} $ one fin a femtofarad keeps the switch time constant near 5 ps

* WIRES
Cx1 x1 vss {0.15f*wirescale}
Cx2 x2 vss {0.15f*wirescale}
Cx3 x3 vss {0.15f*wirescale}
Cx4 x4 vss {0.15f*wirescale}
Cx5 x5 vss {0.15f*wirescale}
Cx6 x6 vss {0.15f*wirescale}
Cx7 x7 vss {0.15f*wirescale}
.ends
