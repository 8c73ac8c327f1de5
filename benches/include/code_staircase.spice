* CODE STAIRCASE
* The lines step through all 256 codes in the logic's order. Code k arrives
* at (k - 1/2) code periods and is read at k periods of 10 us. The edges take
* 50 ns: ngspice starts each edge with a tenth of its length as time step, and
* 50 ns edges take a quarter off the sweep against 1 ns ones, with every code
* within 1e-4 LSB of them.
.include $ROOT/build/bench/linearity_codes.spice
