.include $ROOT/benches/include/reference.spice

* CODE LINES
* Each decoded line is driven through 1 kOhm; code_static.spice or
* code_staircase.spice drives the drive_ nodes.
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

* TRIM AND NORMAL MODE
.param trim = 32
vtrim5 drive_trim5 0 {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
vtrim4 drive_trim4 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
vtrim3 drive_trim3 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vtrim2 drive_trim2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim1 drive_trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim0 drive_trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
r_trim5 drive_trim5 TRIM5 1k
r_trim4 drive_trim4 TRIM4 1k
r_trim3 drive_trim3 TRIM3 1k
r_trim2 drive_trim2 TRIM2 1k
r_trim1 drive_trim1 TRIM1 1k
r_trim0 drive_trim0 TRIM0 1k
r_cal 0 CAL 1k
r_crst 0 CRST 1k
r_cstb 0 CSTB 1k
c_cmpo CMPO 0 20f
