.subckt phdet_pulse early late avg vdd vss

* EARLY AND NOT LATE
Nn1 lateb late vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ offsets cancel between the chop states, but they eat into the search range at ff
Np1 lateb late vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nn2 nand early stack vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nn3 stack lateb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Np2 nand early vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Np3 nand lateb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nn4 pulse nand vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Np4 pulse nand vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same

* FILTER DRIVER
* The filter averages the inverted pulse, near 0.53 V, because the comparator pair cannot work at 0.18 V.
Nn5 pulseb pulse vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ about 2 kohm, well under the first filter resistor
Np5 pulseb pulse vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same

* AVERAGING FILTER
* Three sections settle to 0.4 percent in two logic-clock cycles and leave a ripple worth a quarter of a trim step.
* The last capacitor sits at the comparator input, behind the select gate, whose resistance makes up R3 to about 40k.
R1 pulseb filter1 {10k*rscale}
C1 filter1 vss {30f*cscale}
R2 filter1 filter2 {20k*rscale}
C2 filter2 vss {15f*cscale}
R3 filter2 avg {35k*rscale}

* WIRE
Clateb lateb vss {0.15f*wirescale}
Cnand nand vss {0.15f*wirescale}
Cstack stack vss {0.15f*wirescale}
Cpulse pulse vss {0.15f*wirescale}
Cpulseb pulseb vss {0.15f*wirescale}
Cfilter1 filter1 vss {0.15f*wirescale}
Cfilter2 filter2 vss {0.15f*wirescale}
.ends
