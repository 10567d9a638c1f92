.subckt bias pd vbp vdd vss

* POWER DOWN
Npdn pdb pd vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ static control, minimum size
Npdp pdb pd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ static control, minimum size
Noff vbp pdb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ only has to hold vbp once the branch is cut

* REFERENCE BRANCH
* The branch has a single operating point, so it starts without help once pd falls.
Nd1 vbp vbp dmid vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ stacked diode, puts vbp near 0.17 V at tt with 1.5 kOhm
Nd2 dmid vbp vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ stacked diode, puts vbp near 0.17 V at tt with 1.5 kOhm
Nsw vbp pdb rtop vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ a few mV drop at 0.11 mA
Rref rtop vss {1.5k*rscale}
Cvbp vbp vdd {200f*cscale} $ ties the header gate to its source for supply steps and still lets vbp settle in about 1 ns

* WIRES
Cpdb pdb vss {0.15f*wirescale}
Cdmid dmid vss {0.15f*wirescale}
Crtop rtop vss {0.15f*wirescale}
.ends
