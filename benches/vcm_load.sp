* vcm_load: VCM buffer of the bias cell over CMP loads of 1.5 to 8 pF
.include build/netlist/bias.spice

vsup vdd 0 {vdd}
vss vss 0 0
xdut vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 cal rd vref nb vnb vnc vcm bias

* IREF from the chip's PMOS mirror
iref vdd iref 8u
riref vdd iref 10meg
ciref iref vss 0.2p

* RD held at VDD - 0.2 V as servo_ref holds it
vrd rd 0 {vdd - 0.2}

* LOGIC DRIVERS THROUGH 1K, TRIM 32
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
vcal cals 0 0
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k
rcal cals cal 1k

* NB LOADS
* the two servo tails, 50 uA in all
xnbload nbd nb vss vss sg13_lv_nmos w=50u l=1u ng=50
vnbload nbd 0 0.3

* REFERENCE SINK LOAD ON VNB AND VNC
xrefc cmpd vnc refn vss sg13_lv_nmos w=255u l=1u ng=51
xrefb refn vnb vss vss sg13_lv_nmos w=153u l=18u ng=255
vref_sink cmpd 0 {0.4*vdd}

* CMP BEHIND THE RESET SWITCH
* The switch has the comparator's sizes and stays closed. A bench capacitor
* stands for CMP and the dump bus, and bench mirrors force the switch current
* in the loop section. The 1 MOhm resistors hold each mirror off while its
* current is zero. They take about 0.4 uA of the sourcing mirror's input,
* which its setting of 16.4 uA makes up.
.param cmp_load = 5p
xreset_n cmp vdd vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xreset_p cmp vss vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
c_cmp cmp 0 {cmp_load}
i_into into_gate 0 0
r_into into_gate vdd 1meg
xinto_diode into_gate into_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xinto_out cmp into_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
i_out_of vdd out_of_gate 0
r_out_of out_of_gate vss 1meg
xout_of_diode out_of_gate out_of_gate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xout_of_out cmp out_of_gate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* VCM BUFFER BREAK
* As in the stability bench, XMPB is scaled down to nothing while the loop is
* open and this equal device takes its place, its gate reached through the break.
.param vcm_open = 0
xvcm_input xdut.ob sense_vcm xdut.tv xdut.tv sg13_lv_pmos w=4u l=1u ng=1 m={vcm_open + 1e-9}
l_vcm vcm sense_vcm {1e12 * vcm_open + 1e-12}
c_vcm drive_vcm sense_vcm {1e12 * vcm_open + 1e-18}
v_drive_vcm drive_vcm 0 dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4
setplot const
let supply = vector(1)
op
let const.supply[0] = v(vdd)
setplot const

* VCM BUFFER OVER THE CMP LOAD
* CMP and the dump bus carry 3 to 8 pF today and may fall to 1.5 pF. The
* buffer is opened at each load with about 16 uA sourced, none and 16 uA
* sunk. The switch current is signed by sdint as in the stability bench.
let pm_load_deg = 360
let pm_light_deg = 360
let pm_heavy_deg = 360
let ugf_load_mhz = 1e6
let missed = 0
alterparam vcm_open = 1
foreach load 1.5p 3p 5p 8p
  alterparam cmp_load = $load
  foreach current -16 0 16
    reset
    alter vcal dc = $&supply
    if $current lt 0
      alter i_out_of dc = 16u
    end
    if $current gt 0
      alter i_into dc = 16.4u
    end
    alter @n.xdut.xmpb.nsg13_lv_pmos[mult] = 1e-9
    ac dec 40 10 1g
    let switch = @n.xreset_n.nsg13_lv_nmos[sdint] * @n.xreset_n.nsg13_lv_nmos[ids] - @n.xreset_p.nsg13_lv_pmos[sdint] * @n.xreset_p.nsg13_lv_pmos[ids]
    let switch_ua = switch * 1e6
    let input_ratio = @n.xvcm_input.nsg13_lv_pmos[ids] / @n.xdut.xmpb.nsg13_lv_pmos[ids]
    let loop = -v(vcm) / v(sense_vcm)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let ugf = -1
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = ugf
    meas ac loop_dc find loop_db at = 10
    let margin = 180 + phase
    echo "cmp load $load, switch current $&switch_ua uA into VCM: ugf $&ugf Hz, margin $&margin deg, loop gain $&loop_dc dB"
    if ugf < 0
      let missed = missed + 1
    end
    if abs(input_ratio * 1e-9 - 1) > 0.01
      echo "bench input device carries $&input_ratio times XMPB"
      let missed = missed + 1
    end
    if margin < pm_load_deg
      let pm_load_deg = margin
    end
    if ugf / 1e6 < ugf_load_mhz
      let ugf_load_mhz = ugf / 1e6
    end
    if $load = 1.5p
      if margin < pm_light_deg
        let pm_light_deg = margin
      end
    end
    if $load = 8p
      if margin < pm_heavy_deg
        let pm_heavy_deg = margin
      end
    end
  end
end
if missed > 0
  let pm_load_deg = 0
  let pm_light_deg = 0
  let pm_heavy_deg = 0
end
echo "pm_vcm_load_deg = $&pm_load_deg"
echo "pm_vcm_light_deg = $&pm_light_deg"
echo "pm_vcm_heavy_deg = $&pm_heavy_deg"
echo "ugf_vcm_load_mhz = $&ugf_load_mhz"
.endc

.end
