.subckt phbuf in out tap vdd vss

* INPUT STAGE
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same input stage as the dummy load on the other ring phases
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* TRIM NODE DRIVER
Nn2 tap mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ fanout of 2 from the input stage, sets the trim step per fF
Np2 tap mid vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same

* CLOCK DRIVER
Nn3 out tap vss vss nmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0, 0.025/sqrt(10), 1)} $ about 10 ps edges (20 to 80 percent) into the serializer load and the detector
Np3 out tap vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch*agauss(0, 0.025/sqrt(10), 1)} $ same

* WIRE
Cmid mid vss {0.15f*wirescale}
Ctap tap vss {0.15f*wirescale}
.ends
