* CODE LINES
* The decoded lines follow vcode and reach the cells through 1 kOhm, as from
* the logic.
.include $ROOT/benches/include/code_static.spice
r_t0 drive_t0 T0 1k
r_t1 drive_t1 T1 1k
r_t2 drive_t2 T2 1k
r_t3 drive_t3 T3 1k
r_t4 drive_t4 T4 1k
r_t5 drive_t5 T5 1k
r_t6 drive_t6 T6 1k
r_b16 drive_b16 B16 1k
r_l3 drive_l3 L3 1k
r_l2 drive_l2 L2 1k
r_l1 drive_l1 L1 1k
r_l0 drive_l0 L0 1k
