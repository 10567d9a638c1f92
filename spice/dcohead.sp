.subckt dcohead vbp rst rstb vr vdd vss

* HEADER
Nhead vr vbp vdd vdd pmos_lvt l=20n nfin=3000 delvtrand={mismatch*agauss(0, 0.025/sqrt(3000), 1)} $ drops about 45 mV at tt and 70 mV at ss for 13 mA
Cdec vr vss {1p*cscale}

* RESET
* Reset turns the header off and empties the ring supply, so the node reset devices have no pull-up to fight.
Noff vbp rstb vdd vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0, 0.025/sqrt(32), 1)} $ overrides the bias branch within a nanosecond
Ndis vr rst vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0, 0.025/sqrt(32), 1)} $ discharges the decoupling capacitor in about a nanosecond
.ends
