.subckt refbuf in ref refb vdd vss

* INPUT SPLIT
Nn1 a in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ light load on the clock buffer ahead
Np1 a in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nt1 b vdd in vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ pass gate roughly matches the first inverter delay
Nt2 b vss in vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* A weak cross-coupled pair pulls the crossings of a and b together.
Nk1 b a vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ weak against the split stage
Nk2 b a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nk3 a b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nk4 a b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* OUTPUT DRIVERS
Nn2 ref a vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ SAFF input, retime clock, logic clock pin and 1.5 fF of wire, for 15 ps edges
Np2 ref a vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nn3 refb b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ one SAFF input only
Np3 refb b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* WIRE
Ca a vss {0.15f*wirescale}
Cb b vss {0.15f*wirescale}
Cref ref vss {1.5f*wirescale}
Crefb refb vss {0.15f*wirescale}
.ends refbuf
