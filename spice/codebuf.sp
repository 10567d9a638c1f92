.subckt codebuf in out outb vdd vss
Nn1 outb in vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ sized for the widest line, eight nodes of 64-fin enable or 130-fin band-switch gates
Np1 outb in vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ sized for the widest line, eight nodes of 64-fin enable or 130-fin band-switch gates
Nn2 out outb vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ same load as the complement line
Np2 out outb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ same load as the complement line
.ends
