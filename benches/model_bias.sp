Bietra model parameters: IB against the trim legs and the comparator's reference sink
.include $ROOT/benches/include/reference.spice

* DUT
xbias VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RD VREF NB VNB VNC VCM bias
xcomparator VDD 0 CMP VNB VNC VCM CAL CRST CSTB CMPO comparator

* LOADS
* servo_ref holds RD at VREF in the core; the servo and follower tails hang on NB.
vrd RD 0 {vdd - 0.2}
xnbload nbd NB 0 0 sg13_lv_nmos w=50u l=1u ng=50 m=1
vnbload nbd 0 0.3
c_cmpo CMPO 0 20f

* CMP held at VCM, so the comparator draws exactly its reference sink
eforce force 0 VCM 0 1
vsink force CMP 0

* TRIM AND CAL STATES
* Nine states of 20 us, each read 2 us before its end:
* t = 0, 1, 2, 4, 8, 16, 32 and 63 with CAL high (half step off), then t = 32 with CAL low.
.param high = {vdd}
v_trim0 drive_trim0 0 pwl(0 0 20u 0 20.001u {high} 40u {high} 40.001u 0 140u 0 140.001u {high} 160u {high} 160.001u 0)
v_trim1 drive_trim1 0 pwl(0 0 40u 0 40.001u {high} 60u {high} 60.001u 0 140u 0 140.001u {high} 160u {high} 160.001u 0)
v_trim2 drive_trim2 0 pwl(0 0 60u 0 60.001u {high} 80u {high} 80.001u 0 140u 0 140.001u {high} 160u {high} 160.001u 0)
v_trim3 drive_trim3 0 pwl(0 0 80u 0 80.001u {high} 100u {high} 100.001u 0 140u 0 140.001u {high} 160u {high} 160.001u 0)
v_trim4 drive_trim4 0 pwl(0 0 100u 0 100.001u {high} 120u {high} 120.001u 0 140u 0 140.001u {high} 160u {high} 160.001u 0)
v_trim5 drive_trim5 0 pwl(0 0 120u 0 120.001u {high} 180u {high})
v_cal drive_cal 0 pwl(0 {high} 160u {high} 160.001u 0)
r_trim0 drive_trim0 TRIM0 1k
r_trim1 drive_trim1 TRIM1 1k
r_trim2 drive_trim2 TRIM2 1k
r_trim3 drive_trim3 TRIM3 1k
r_trim4 drive_trim4 TRIM4 1k
r_trim5 drive_trim5 TRIM5 1k
r_cal drive_cal CAL 1k
r_crst 0 CRST 1k
r_cstb 0 CSTB 1k

.option klu

.control
set num_threads=1
save i(vrd) i(vsink) i(viref)
tran 0.5u 180u 0 0.5u
linearize i(vrd) i(vsink) i(viref)

* IB is the current that the bias cell sinks from RD.
let state = 0
while state < 9
  let index = 40 * state + 36
  let ib = -i(vrd)[index]
  let sink = i(vsink)[index]
  let reference = i(viref)[index]
  echo "state $&state ib $&ib sink $&sink iref $&reference"
  let state = state + 1
end
.endc
.end
