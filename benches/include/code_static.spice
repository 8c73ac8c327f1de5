* STATIC CODE
* The decoded lines follow vcode, which the deck sets or sweeps.
vcode code 0 0
b_t0 drive_t0 0 v = v(code) > 31.5 ? {vdd} : 0
b_t1 drive_t1 0 v = v(code) > 63.5 ? {vdd} : 0
b_t2 drive_t2 0 v = v(code) > 95.5 ? {vdd} : 0
b_t3 drive_t3 0 v = v(code) > 127.5 ? {vdd} : 0
b_t4 drive_t4 0 v = v(code) > 159.5 ? {vdd} : 0
b_t5 drive_t5 0 v = v(code) > 191.5 ? {vdd} : 0
b_t6 drive_t6 0 v = v(code) > 223.5 ? {vdd} : 0
b_b16 drive_b16 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
b_l3 drive_l3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
b_l2 drive_l2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
b_l1 drive_l1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
b_l0 drive_l0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
