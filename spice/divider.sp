.subckt divider ck p0 p1 p2 ext fb cnt vdd vss

* CELLS
Xcell1 ck modoutb2 p0 ck2 fb modoutb1 vdd vss div23
Xcell2 ck2 modoutb3 p1 cnt modout2 modoutb2 vdd vss div23
Xcell3 cnt modinb3 p2 ck4 modout3 modoutb3 vdd vss div23
Xcell4 ck4 vss vss ck5 modout4 modoutb4 vdd vss div23 $ last cell: modin held high, p held low
Xextend ext modout4 modinb3 vdd vss divext

* WIRE
Cck ck vss {0.15f*wirescale}
Cck2 ck2 vss {0.15f*wirescale}
Ccnt cnt vss {0.15f*wirescale}
Cck4 ck4 vss {0.15f*wirescale}
Cck5 ck5 vss {0.15f*wirescale}
Cfb fb vss {0.15f*wirescale}
Cmodout2 modout2 vss {0.15f*wirescale}
Cmodout3 modout3 vss {0.15f*wirescale}
Cmodout4 modout4 vss {0.15f*wirescale}
Cmodoutb1 modoutb1 vss {0.15f*wirescale}
Cmodoutb2 modoutb2 vss {0.15f*wirescale}
Cmodoutb3 modoutb3 vss {0.15f*wirescale}
Cmodoutb4 modoutb4 vss {0.15f*wirescale}
Cmodinb3 modinb3 vss {0.15f*wirescale}
.ends divider
