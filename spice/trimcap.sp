.subckt trimcap node d0 d1 d2 d3 d4 d5 vss

* BINARY BANK
* Each capacitor is sized so that its switched step, C*C/(C+Cp), is binary with the bottom-plate wire and drain
* capacitance Cp counted, because Cp is close to C in the lower bits.
C0 node bot0 {0.155f*cscale}
C1 node bot1 {0.255f*cscale}
C2 node bot2 {0.439f*cscale}
C3 node bot3 {0.792f*cscale}
C4 node bot4 {1.487f*cscale}
C5 node bot5 {2.866f*cscale}

* SWITCHES
Nsw0 bot0 d0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ fins follow the bit weight so every bit settles alike
Nsw1 bot1 d1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsw2 bot2 d2 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nsw3 bot3 d3 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same
Nsw4 bot4 d4 vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ same
Nsw5 bot5 d5 vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0, 0.025/sqrt(32), 1)} $ same

* WIRE
Cbot0 bot0 vss {0.15f*wirescale}
Cbot1 bot1 vss {0.15f*wirescale}
Cbot2 bot2 vss {0.15f*wirescale}
Cbot3 bot3 vss {0.15f*wirescale}
Cbot4 bot4 vss {0.15f*wirescale}
Cbot5 bot5 vss {0.15f*wirescale}
.ends
