.subckt retime clk d q vdd vss

* LOCAL CLOCK
Nclkn1 clkn clk vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ 1.6 ns of slack, so smallest rvt devices throughout
Nclkn2 clkn clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nclkp1 clkp clkn vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nclkp2 clkp clkn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* MASTER, TRANSPARENT WHILE CLK IS HIGH
Ndin1 dn d vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ keeps pass-gate kickback off the SAFF output
Ndin2 dn d vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Npass1 master clkp dn vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ smallest, 1.6 ns of slack
Npass2 master clkn dn vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nminv1 masterb master vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nminv2 masterb master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nmhold1 master masterb mholdp vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ clocked keeper, on while clk is low
Nmhold2 mholdp clkp vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nmhold3 master clkn mholdn vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nmhold4 mholdn masterb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* SLAVE, TRANSPARENT WHILE CLK IS LOW
Npass3 slave clkn masterb vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ smallest, 1.6 ns of slack
Npass4 slave clkp masterb vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsinv1 slaveb slave vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsinv2 slaveb slave vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nshold1 slave slaveb sholdp vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ clocked keeper, on while clk is high
Nshold2 sholdp clkn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nshold3 slave clkp sholdn vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nshold4 sholdn slaveb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* OUTPUT
Nout1 q slaveb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 1 fF of wire and a logic input
Nout2 q slaveb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* WIRE
Cclkn clkn vss {0.15f*wirescale}
Cclkp clkp vss {0.15f*wirescale}
Cdn dn vss {0.15f*wirescale}
Cmaster master vss {0.15f*wirescale}
Cmasterb masterb vss {0.15f*wirescale}
Cmholdp mholdp vss {0.15f*wirescale}
Cmholdn mholdn vss {0.15f*wirescale}
Cslave slave vss {0.15f*wirescale}
Cslaveb slaveb vss {0.15f*wirescale}
Csholdp sholdp vss {0.15f*wirescale}
Csholdn sholdn vss {0.15f*wirescale}
Cq q vss {0.15f*wirescale}
.ends retime
