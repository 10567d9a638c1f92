.subckt dummy in vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same input stage as divbuf and the phase generator
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same input stage as divbuf and the phase generator
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ loads the first inverter like the next stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ loads the first inverter like the next stage
Cmid mid vss {0.15f*wirescale}
Cout out vss {0.15f*wirescale}
.ends
