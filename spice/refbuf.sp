.subckt refbuf in ref vdd vss

* FIRST STAGE
Nn1 a in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ light load on the clock buffer ahead
Np1 a in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* OUTPUT DRIVER
Nn2 ref a vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ SAFF input, retime clock, logic clock pin, comparator clock buffer and 1.5 fF of wire
Np2 ref a vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same load, ref rises in 17.8 ps at tt and 26.8 ps at ss (10 to 90 percent at the SAFF)

* WIRE
Ca a vss {0.15f*wirescale}
Cref ref vss {1.5f*wirescale}
.ends refbuf
