.subckt divbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same input stage as the dummy on the other phases
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ loads mid like the dummy, and drives 12 fins of first-cell clock
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Cmid mid vss {0.15f*wirescale}
.ends divbuf
