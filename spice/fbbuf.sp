.subckt fbbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ light load on the first cell
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 8 fins of SAFF clock and 1.5 fF of wire, about 15 ps edges
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Cmid mid vss {0.15f*wirescale}
Cout out vss {0.15f*wirescale}
.ends fbbuf
