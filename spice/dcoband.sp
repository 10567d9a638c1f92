.subckt dcoband node b1 b2 b3 b4 b5 b6 b7 vss

* FIXED LOAD
C0 node vss {116f*cscale} $ puts the top band at about 8.5 GHz at tt, so the slow corner still reaches 5.25 GHz

* SWITCHED ELEMENTS
* Element k is in while bk is high. Each is 17.4 percent of the load left when it is out, so every band step
* is the same ratio.
C1 node x1 {135.3f*cscale}
N1 x1 b1 vss vss nmos_lvt l=20n nfin=135 delvtrand={mismatch*agauss(0, 0.025/sqrt(135), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C2 node x2 {115.3f*cscale}
N2 x2 b2 vss vss nmos_lvt l=20n nfin=115 delvtrand={mismatch*agauss(0, 0.025/sqrt(115), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C3 node x3 {98.2f*cscale}
N3 x3 b3 vss vss nmos_lvt l=20n nfin=98 delvtrand={mismatch*agauss(0, 0.025/sqrt(98), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C4 node x4 {83.6f*cscale}
N4 x4 b4 vss vss nmos_lvt l=20n nfin=84 delvtrand={mismatch*agauss(0, 0.025/sqrt(84), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C5 node x5 {71.2f*cscale}
N5 x5 b5 vss vss nmos_lvt l=20n nfin=71 delvtrand={mismatch*agauss(0, 0.025/sqrt(71), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C6 node x6 {60.7f*cscale}
N6 x6 b6 vss vss nmos_lvt l=20n nfin=61 delvtrand={mismatch*agauss(0, 0.025/sqrt(61), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps
C7 node x7 {51.7f*cscale}
N7 x7 b7 vss vss nmos_lvt l=20n nfin=52 delvtrand={mismatch*agauss(0, 0.025/sqrt(52), 1)} $ one fin a femtofarad keeps the switch time constant near 6 ps

* WIRES
Cx1 x1 vss {0.15f*wirescale}
Cx2 x2 vss {0.15f*wirescale}
Cx3 x3 vss {0.15f*wirescale}
Cx4 x4 vss {0.15f*wirescale}
Cx5 x5 vss {0.15f*wirescale}
Cx6 x6 vss {0.15f*wirescale}
Cx7 x7 vss {0.15f*wirescale}
.ends
