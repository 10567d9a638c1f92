.subckt div23 ck modinb p out modout modoutb vdd vss
* Every device is rvt. With lvt the dynamic nodes of the slow cells leaked away at ss and 125 C with 1 GHz in.

* SWALLOW FLOP
* a+ = not(a or m and p), so a stays low for one extra clock when m and p are high
Nxa1 xa1 a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ three-high pull-up stack
Nxa2 xa2 m xa1 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nxa3 xa2 p xa1 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nxa4 xa ck xa2 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ clock next to xa to keep the stack charge off it
Nxa5 xa a vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ drives one stage-2 gate
Nxa6 xa m xa3 vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nxa7 xa3 p vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nya1 ya ck vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ precharge has the whole low half period
Nya2 ya xa ya1 vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ clock to a is the critical path
Nya3 ya1 ck vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Na1 a ya vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ a drives two gates
Na2 a ck a1 vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ kept weaker than stage 2
Na3 a1 ya vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* OUTPUT
Nab1 ab a vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ isolates the dynamic node a
Nab2 ab a vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nout1 out ab vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ clocks the next cell, 12 fins of gate
Nout2 out ab vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* END-OF-CYCLE FLOP
* m+ = a and modin, built as a nor of the complements. A third stage that holds a one glitches low on the
* next clock, and m is high for one clock only.
Nxm1 xm1 ab vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ three-high pull-up stack
Nxm2 xm2 modinb xm1 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nxm3 xm ck xm2 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nxm4 xm ab vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ drives one stage-2 gate
Nxm5 xm modinb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nym1 ym ck vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ precharge has the whole low half period
Nym2 ym xm ym1 vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ ym must fall before ab turns xm off
Nym3 ym1 ck vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nm1 m ym vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ m drives two gates
Nm2 m ck m1 vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ kept weaker than stage 2
Nm3 m1 ym vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nmob1 modoutb m vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ one nor input in the cell ahead
Nmob2 modoutb m vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nmo1 modout modoutb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ fb buffer input or the extension gate
Nmo2 modout modoutb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* WIRE
Cxa xa vss {0.15f*wirescale}
Cya ya vss {0.15f*wirescale}
Ca a vss {0.15f*wirescale}
Cab ab vss {0.15f*wirescale}
Cxm xm vss {0.15f*wirescale}
Cym ym vss {0.15f*wirescale}
Cm m vss {0.15f*wirescale}
.ends div23
