.subckt phdet_comp clk inp inn dec vdd vss

* INPUT CAPACITORS
* The kickback of the 32-fin pair goes into these, because through the select gates alone it left an offset of
* about 12 mV that changed with the select.
Cinp inp vss {10f*cscale}
Cinn inn vss {10f*cscale}

* STRONGARM LATCH
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ half the pair, a decision within 100 ps
Nin1 drainp inp tail vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0, 0.025/sqrt(32), 1)} $ offset sigma near 6 mV, so both chopped searches stay inside the code range at ff
Nin2 drainn inn tail vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0, 0.025/sqrt(32), 1)} $ same
Nlatch1 outn outp drainp vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ regeneration, its offset is divided by the pair gain
Nlatch2 outp outn drainn vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same
Nlatch3 outn outp vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same
Nlatch4 outp outn vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same

* PRECHARGE
Npre1 outn clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 1.6 ns to precharge the larger pair drains
Npre2 outp clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Npre3 drainp clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ clears the last decision from the pair drains
Npre4 drainn clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same

* OUTPUT BUFFERS
* The latch outputs are buffered because an SR latch on them loads the two sides unequally, by its own
* state, which gave several mV of hysteresis.
Nbufp1 set outn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ equal light load on both latch outputs
Nbufp2 set outn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbufn1 reset outp vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbufn2 reset outp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* SR LATCH
* set rises when inp is higher, which sets q.
Nsr1 q reset vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ holds a decision for one logic-clock cycle, smallest device
Nsr2 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsr3 q reset stackq vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ series pair, twice the pull-down
Nsr4 stackq qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsr5 qb set vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ mirror of the q gate
Nsr6 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsr7 qb set stackqb vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsr8 stackqb q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* OUTPUT
Nout1 dec qb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ drives a logic input and its wire
Nout2 dec qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Ndummy1 dummy q vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ loads q like the output inverter loads qb
Ndummy2 dummy q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* WIRE
Ctail tail vss {0.15f*wirescale}
Cdrainp drainp vss {0.15f*wirescale}
Cdrainn drainn vss {0.15f*wirescale}
Coutp outp vss {0.15f*wirescale}
Coutn outn vss {0.15f*wirescale}
Cq q vss {0.15f*wirescale}
Cqb qb vss {0.15f*wirescale}
Cstackq stackq vss {0.15f*wirescale}
Cstackqb stackqb vss {0.15f*wirescale}
Cdummy dummy vss {0.15f*wirescale}
Cset set vss {0.15f*wirescale}
Creset reset vss {0.15f*wirescale}
.ends
