# Kit cells in the SAFF bench

The kit's cell netlist (asap7sc7p5t_28_R.sp) cannot be included as it stands. Its transistors are M cards with a W parameter, and ngspice binds the OSDI BSIM-CMG model only to N cards, which have no W. The bench copies the cells it uses (INVx1, INVx2 and DFFHQNx1 with their parasitic subcircuits) into its run folder with each M card renamed to N and W removed. Nothing from the kit is kept in the project.

The operating point of a deck with the kit's DFFHQNx1 does not converge. Every Newton and stepping method ends in NaN, and whether it does depends on the clock pin voltage (0 V converges, 10 mV fails). The bench therefore starts its transient with uic. The supplies are steady from time zero and the first fb edge comes after 0.6 ns and two warm-up cycles.

A maximum step of 0.25 ps ended the tt run with "timestep too small" on the bench supply that feeds the kit cells. The bench uses 1 ps, and 0.5 ps gives the same offset within 0.01 ps.

The runs behind these observations were not recorded. The note came in with the first commit, acc1c5c.
