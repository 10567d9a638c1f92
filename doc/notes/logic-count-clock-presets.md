# Presets of the count-clock codes written during the DCO reset

The first modulator loaded band, coarse, fine and its accumulator from the preset registers with an asynchronous load while the DCO was held in reset. In simulation such a flop takes its load value only on the rising edge of the load, so presets written after the DCO reset had risen (the loop decks write them then) never reached the codes, while the synthesised flop would have followed them. The PI filter testbench showed the codes stuck at their old presets after a preset change during hold.

The cnt-domain flops now have an asynchronous reset to constants only. A flag set by that reset selects the preset fields onto band, coarse and fine until the first cnt edge, and that edge adds the fraction to the preset accumulator. The codes follow every preset write while the DCO is held, in simulation and in silicon alike, and the first cnt edge behaves as if the accumulator had held its preset. The testbench case "codes follow the presets during hold" and the tracking start of `tb_nenfold_logic` cover it.
