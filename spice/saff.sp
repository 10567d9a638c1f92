.subckt saff clk inp inn q qb vdd vss

* INPUT DELAY
* Two inverters delay ref and refb by about the latch's aperture, which would otherwise put the flip
* near 10 ps before the ref edge. They track it over corners and keep kickback off the ref clock net.
Nfirst1 inpinverted inp vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ with nfin=1 the flip sat 1.2 ps late
Nfirst2 inpinverted inp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nfirst3 inninverted inn vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nfirst4 inninverted inn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsecond1 inpdelayed inpinverted vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ sharp edge into the 4-fin pair
Nsecond2 inpdelayed inpinverted vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsecond3 inndelayed inninverted vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same
Nsecond4 inndelayed inninverted vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ same

* STRONGARM LATCH
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 10 fins on the fb clock with the precharge and delay devices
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
Ndelay1 clockn clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ smallest load on the fb clock
Ndelay2 clockn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Ndelay3 clockdelayed clockn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Ndelay4 clockdelayed clockn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

* PRECHARGE
Npre1 outn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ 1.6 ns to precharge, smallest device
Npre2 outp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same
Npre3 drainp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ clears the last decision from the pair drains
Npre4 drainn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ same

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
Cinpinverted inpinverted vss {0.15f*wirescale}
Cinninverted inninverted vss {0.15f*wirescale}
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
