.subckt codebuf in out outb vdd vss fins_in=2 fins_second=2 fins_third=4 fins_pre=8 fins_outb=16 fins_out=16

* CHAIN
* The complement line comes from the fifth inverter and the true line from the sixth. Each code line's chain is the
* chain of c3 scaled to the line's own gate load, so the lines settle together with edges of the same length. Six
* stages are used because the kick at a slot change grows with the length of the line's edge, and four stages from
* a 32-fin input could not make the complement's edge shorter. Rounding to whole fins leaves f0 to f2 with single-fin
* first stages at other fanouts. The defaults give band and reset lines the 16-fin output stages they had.
Nn1 a in vss vss nmos_lvt l=20n nfin={fins_in} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_in), 1)} $ fanout 3.3 in c3's chain and 1 at the defaults, 32 fins at most for the logic
Np1 a in vdd vdd pmos_lvt l=20n nfin={fins_in} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_in), 1)} $ fanout 3.3 in c3's chain and 1 at the defaults, 32 fins at most for the logic
Nn2 b a vss vss nmos_lvt l=20n nfin={fins_second} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_second), 1)} $ fanout 3.3 in c3's chain, 2 at the defaults
Np2 b a vdd vdd pmos_lvt l=20n nfin={fins_second} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_second), 1)} $ fanout 3.3 in c3's chain, 2 at the defaults
Nn3 c b vss vss nmos_lvt l=20n nfin={fins_third} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_third), 1)} $ fanout 2.8 in c3's chain, 2 at the defaults
Np3 c b vdd vdd pmos_lvt l=20n nfin={fins_third} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_third), 1)} $ fanout 2.8 in c3's chain, 2 at the defaults
Nn4 d c vss vss nmos_lvt l=20n nfin={fins_pre} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_pre), 1)} $ fanout 2 to sharpen the complement stage's input, at the defaults too
Np4 d c vdd vdd pmos_lvt l=20n nfin={fins_pre} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_pre), 1)} $ fanout 2 to sharpen the complement stage's input, at the defaults too
Nn5 outb d vss vss nmos_lvt l=20n nfin={fins_outb} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_outb), 1)} $ fanout 1.2 into a code line and the true stage for a short edge, 14 to 34 into a band line at the defaults
Np5 outb d vdd vdd pmos_lvt l=20n nfin={fins_outb} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_outb), 1)} $ fanout 1.2 into a code line and the true stage for a short edge, 14 to 34 into a band line at the defaults
Nn6 out outb vss vss nmos_lvt l=20n nfin={fins_out} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_out), 1)} $ fanout 1 into a code line for a short edge, about 130 into the reset line at the defaults
Np6 out outb vdd vdd pmos_lvt l=20n nfin={fins_out} delvtrand={mismatch*agauss(0, 0.025/sqrt(fins_out), 1)} $ fanout 1 into a code line for a short edge, about 130 into the reset line at the defaults
.ends
