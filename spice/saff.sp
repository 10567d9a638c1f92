.subckt saff clk d q qb vdd vss

* INPUT SPLIT
* Both pair inputs are split from d, through one inverter and then an inverter and a pass gate side by side, so
* they cross together whatever load ref carries. With ref's complement on the second input the flip followed the
* skew by which the lightly loaded complement led ref.
Nsharp1 refsharp d vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ the detector's only load on ref, as before
Nsharp2 refsharp d vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsplit1 inpdelayed refsharp vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ sharp edge into the 4-fin pair
Nsplit2 inpdelayed refsharp vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Npass1 inndelayed vdd refsharp vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ half the inverter, about its delay into the other pair gate
Npass2 inndelayed vss refsharp vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nalign1 inndelayed inpdelayed vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ weak cross pair pulls the two crossings together
Nalign2 inndelayed inpdelayed vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nalign3 inpdelayed inndelayed vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nalign4 inpdelayed inndelayed vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* CLOCK BUFFER
* The buffer delays the latch's aperture by about the input split's delay, which keeps the flip near the crossing
* of fb and ref. It also keeps the latch's kickback off fb.
Nclk1 clkn clk vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 8 fins on fb, under the latch's former 10
Nclk2 clkn clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nclk3 clock clkn vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 10 fins of tail, precharge and delay gates
Nclk4 clock clkn vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ same

* STRONGARM LATCH
Ntail tail clock vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ as wide as the input pair
Nin1 drainp inpdelayed tail vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4 fins keep the pair's mismatch near 18 mV, a fraction of a ps on ref edges
Nin2 drainn inndelayed tail vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ same
Nlatch1 outn outp drainp vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ regeneration, half the input pair to keep the latch nodes light
Nlatch2 outp outn drainn vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nlatch3 outn outp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nlatch4 outp outn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* LATE PULL-DOWN
* A ref edge inside the aperture can turn off the input device under the falling side and freeze the latch
* half decided for hundreds of ps. These devices give both sides a path to ground a few ps after the clock.
Nlate1 drainp clockdelayed vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ weak, the input pair sets the sign first
Nlate2 drainn clockdelayed vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Ndelay1 clockn clock vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ smallest load on the clock
Ndelay2 clockn clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Ndelay3 clockdelayed clockn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Ndelay4 clockdelayed clockn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* PRECHARGE
Npre1 outn clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ 1.6 ns to precharge, smallest device
Npre2 outp clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Npre3 drainp clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ clears the last decision from the pair drains
Npre4 drainn clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* OUTPUT BUFFERS
* The latch nodes see only these inverters, which start every evaluation from the same precharged state.
* Loading them with the SR latch directly gave a decision that moved by about 1 ps with the previous one.
Nbuf1 set outn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ light, so the latch nodes stay fast
Nbuf2 set outn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbuf3 reset outp vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbuf4 reset outp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbuf5 setn set vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ drives one NAND input
Nbuf6 setn set vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbuf7 resetn reset vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nbuf8 resetn reset vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* SR LATCH
Nsr1 q setn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ drives the retime input only
Nsr2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsr3 q setn stackq vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ series pair, twice the pull-up
Nsr4 stackq qb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsr5 qb resetn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ mirror of the q gate
Nsr6 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Nsr7 qb resetn stackqb vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsr8 stackqb q vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* WIRE
Ctail tail vss {0.15f*wirescale}
Crefsharp refsharp vss {0.15f*wirescale}
Cclkn clkn vss {0.15f*wirescale}
Cclock clock vss {0.15f*wirescale}
Cinpdelayed inpdelayed vss {0.15f*wirescale}
Cinndelayed inndelayed vss {0.15f*wirescale}
Cclockn clockn vss {0.15f*wirescale}
Cclockdelayed clockdelayed vss {0.15f*wirescale}
Cdrainp drainp vss {0.15f*wirescale}
Cdrainn drainn vss {0.15f*wirescale}
Coutn outn vss {0.15f*wirescale}
Coutp outp vss {0.15f*wirescale}
Cset set vss {0.15f*wirescale}
Creset reset vss {0.15f*wirescale}
Csetn setn vss {0.15f*wirescale}
Cresetn resetn vss {0.15f*wirescale}
Cstackq stackq vss {0.15f*wirescale}
Cstackqb stackqb vss {0.15f*wirescale}
Cq q vss {0.15f*wirescale}
Cqb qb vss {0.15f*wirescale}
.ends saff
