* Bietra: analog core with its logic in d_cosim (Icarus)

.subckt bietra VDD VSS IREF OUT CLK RST_N
+ BUS_A0 BUS_A1 BUS_A2 BUS_A3 BUS_A4 BUS_A5
+ BUS_D0 BUS_D1 BUS_D2 BUS_D3 BUS_D4 BUS_D5 BUS_D6 BUS_D7 BUS_WE
+ ID0 ID1 ID2 ID3 ID4 ID5 DONE

* BRIDGES
* One threshold at half the supply, because an unknown band between two
* thresholds makes a slow edge reach Icarus as two rising edges (0 to x to 1).
* Lines enter the core through 1 kOhm with 1 ns edges.
.model line_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd})
.model line_out dac_bridge (out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bietra_logic.vvp"]

a_in [CLK RST_N BUS_A5 BUS_A4 BUS_A3 BUS_A2 BUS_A1 BUS_A0
+ BUS_D7 BUS_D6 BUS_D5 BUS_D4 BUS_D3 BUS_D2 BUS_D1 BUS_D0 BUS_WE
+ ID5 ID4 ID3 ID2 ID1 ID0 CMPO]
+ [d_clk d_rst_n d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_we
+ d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_cmpo] line_in

* LOGIC
* Port order of bietra_logic, most significant bit first.
a_logic [d_clk d_rst_n d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_we
+ d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_cmpo]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b16 d_l3 d_l2 d_l1 d_l0
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_crst d_cstb d_done] logic

a_out [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b16 d_l3 d_l2 d_l1 d_l0
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_crst d_cstb d_done]
+ [drive_t6 drive_t5 drive_t4 drive_t3 drive_t2 drive_t1 drive_t0 drive_b16
+ drive_l3 drive_l2 drive_l1 drive_l0 drive_trim5 drive_trim4 drive_trim3 drive_trim2
+ drive_trim1 drive_trim0 drive_cal drive_crst drive_cstb drive_done] line_out

* LINE RESISTANCE
r_t0 drive_t0 T0 1k
r_t1 drive_t1 T1 1k
r_t2 drive_t2 T2 1k
r_t3 drive_t3 T3 1k
r_t4 drive_t4 T4 1k
r_t5 drive_t5 T5 1k
r_t6 drive_t6 T6 1k
r_b16 drive_b16 B16 1k
r_l0 drive_l0 L0 1k
r_l1 drive_l1 L1 1k
r_l2 drive_l2 L2 1k
r_l3 drive_l3 L3 1k
r_trim0 drive_trim0 TRIM0 1k
r_trim1 drive_trim1 TRIM1 1k
r_trim2 drive_trim2 TRIM2 1k
r_trim3 drive_trim3 TRIM3 1k
r_trim4 drive_trim4 TRIM4 1k
r_trim5 drive_trim5 TRIM5 1k
r_cal drive_cal CAL 1k
r_crst drive_crst CRST 1k
r_cstb drive_cstb CSTB 1k
r_done drive_done DONE 1k

* WIRE LOAD
* Estimated until the IP is placed: the lines between the logic and the core.
c_cmpo CMPO VSS 20f
c_t0 T0 VSS 20f
c_t1 T1 VSS 20f
c_t2 T2 VSS 20f
c_t3 T3 VSS 20f
c_t4 T4 VSS 20f
c_t5 T5 VSS 20f
c_t6 T6 VSS 20f
c_b16 B16 VSS 20f
c_l0 L0 VSS 20f
c_l1 L1 VSS 20f
c_l2 L2 VSS 20f
c_l3 L3 VSS 20f

* CORE
xcore VDD VSS IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

.ends bietra
