# vlnggen names the library after a .v file

vlnggen takes the library's name from the first argument that ends in `.v`. With only `.sv` sources it found none and wrote a library called `.so`, which is hidden and easy to miss, next to a folder called `_obj_dir`. It also stops when a stale `inputs.h` sits in its working folder.

`benches/cosim_build.sh` now clears build/cosim before each build, runs vlnggen for each library in a folder of its own, checks that `.so` was made and renames it to `nenfold_logic.so` or `loop_core.so`. ngspice exits 0 even when Verilator fails, so the library file is the only sign of success.
