# vlnggen reads ports of at most 32 bits

The top module was planned with one output vector, which would be 67 bits. vlnggen's shim (verilator_shim.cpp in ngspice's scripts) reads and writes port bits with `1 << i` on an int, which is wrong above bit 31, and its macro has no form for Verilator's wide ports. A single wide vector cannot be co-simulated.

`nenfold_logic` has one 26-bit input and three outputs of 26, 21 and 20 bits. Verilator groups ports by size class and keeps the declared order within a class, so all three sit in the 17 to 32-bit class and d_cosim takes them in the order dout, dtrim, dstat. `benches/cosim_build.sh` checks that order in the headers vlnggen generates, and tests/test_logic_ports.py checks it in Verilator's own header.
