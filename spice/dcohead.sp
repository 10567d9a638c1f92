.subckt dcohead vbp rst vr vdd vss

* HEADER
Nsw hs rst vdd vdd pmos_lvt l=20n nfin=4000 delvtrand={mismatch*agauss(0, 0.025/sqrt(4000), 1)} $ fully on in operation, about 27 mV at 13 mA
Nhead vr vbp hs vdd pmos_lvt l=20n nfin=3000 delvtrand={mismatch*agauss(0, 0.025/sqrt(3000), 1)} $ drops about 45 mV at tt and 70 mV at ss for 13 mA
Cdec vr vss {1p*cscale}

* RESET
* Reset opens the supply switch and empties the ring supply, so the node reset devices have no pull-up to fight.
* The header gate stays at its bias, and the supply returns within tens of picoseconds of release, before the
* ring can drift into the latched state.
Ndis vr rst vss vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0, 0.025/sqrt(64), 1)} $ empties the decoupling capacitor in about 0.3 ns
.ends
