.subckt phbuf in out tap vdd vss

* INPUT STAGE
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same input stage as the dummy load on the other ring phases
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* TRIM NODE DRIVER
Nn2 tap mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ fanout of 2 from the input stage, sets the trim step per fF
Np2 tap mid vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mismatch*agauss(0, 0.025/sqrt(5), 1)} $ one fin over the nFET so the loaded trim node rises as fast as it falls at ss

* CLOCK DRIVER
Nn3 out tap vss vss nmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ about 10 ps edges (20 to 80 percent) into the serializer load and the detector
Np3 out tap vdd vdd pmos_lvt l=20n nfin=11 delvtrand={mismatch*agauss(0, 0.025/sqrt(11), 1)} $ 9/11 centres the nominal duty within 0.4 percent of 50 at tt, ss and ff

* WIRE
Cmid mid vss {0.15f*wirescale}
Ctap tap vss {0.15f*wirescale}
.ends
