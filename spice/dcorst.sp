.subckt dcorst rst rstb vdd vss
Nn rstb rst vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ drives the four reset pFET gates
Np rstb rst vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ drives the four reset pFET gates
.ends
