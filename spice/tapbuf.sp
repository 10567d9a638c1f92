.subckt tapbuf in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 16 fins keep the threshold offset near 6 mV, under 0.6 degrees at 5 GHz
Np out in vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ matched to the nFET so the tap switches near mid-rail
.ends
