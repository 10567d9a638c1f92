# SAFF decision flipped 10 ps before the ref edge

With ref and refb on the input pair directly, the first working SAFF flipped at dt = -9.5 ps at tt. It reported "late" while ref was still low at the fb edge. A strong decision only starts to pull a latch node down about 4 ps after the fb edge and crosses half supply near 9 ps, and a full-swing ref edge that arrives within that time still wins. A super-low-threshold input pair moved the flip by less than 0.1 ps, so the input current was not the limit.

We now delay ref and refb inside the SAFF by two inverters each. Both stages have 2 fins. With a 1-fin first stage the flip sat 1.2 ps late, and a 3-fin second stage moved it later still because it loaded the first. The flip is now -0.17 ps at tt, -0.60 ps at ss and 0.34 ps at ff, because the inverter delay and the latch's aperture scale together over corners. The inverters also keep the latch kickback off the ref clock net, which the logic and the retime flop share.

The runs behind these figures were not recorded. They predate the first commit, acc1c5c, whose SAFF already has the delaying inverters, and the flips of the present decks are in the design note on the bang-bang detector path.
