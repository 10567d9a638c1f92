# SAFF decision depended on the previous one

In the first SAFF the NAND gates of the SR latch hung directly on the StrongARM's latch nodes. The fine passes of the bench then disagreed with each other. A cycle at dt = -12.4 ps read late after a late decision, while cycles at -12.1 and -11.7 ps read early after an early one. The gate capacitance that each NAND input presents depends on the state that q and qb hold, so the previous decision loaded one latch node more than the other. This moved the flip by about 1 ps.

We put an inverter of 1 fin on each latch node and a second inverter between it and the NAND input. Both latch nodes are precharged high every cycle, so these inverters start every evaluation from the same state. All passes now give one monotonic curve, and the bench fails if the decision flips more than once over the offsets.

The runs behind these figures were not recorded. They predate the first commit, acc1c5c, whose SAFF already has the two inverters on each latch node.
