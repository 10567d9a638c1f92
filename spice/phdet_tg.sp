.subckt phdet_tg a b en enb vdd vss
Nn a en b vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ about 2 ps into a pulse-channel input, its spread stays near 0.1 ps
Np a enb b vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
.ends
