* CODE STAIRCASE
* The lines step through all 256 codes as the logic would drive them, with
* 1 ns edges. Code k arrives at (k - 1/2) code periods and is read at k
* periods of 10 us.
.include $ROOT/build/bench/linearity_codes.spice
