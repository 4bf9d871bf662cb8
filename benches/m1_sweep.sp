M1 width sweep at fixed stage 1 current, L_G retuned at 4 GHz for each width
* Design sweep only: kit M1 and R_F with ideal bias, ideal tank elements and a 115 ohm source at g1.

.param width=150 fingers=30

* supply and bias
vdd vdd 0 1.8
vbias vb 0 0.85

* source at the core impedance target, ideal DC block
vsrc src 0 dc 0 ac 1
rsrc src in 115
cblock in g1 100p

* gate inductor to the bias node
* The inductor, tank and load values here are placeholders that .control resets for each width.
llg g1 lgmid 7n
rlg lgmid vb 22

* input device
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf={fingers}
+ ad={int((fingers+1)/2)*width/fingers*0.29} as={int((fingers+2)/2)*width/fingers*0.29}
+ pd={2*int((fingers+1)/2)*(width/fingers+0.29)} ps={2*int((fingers+2)/2)*(width/fingers+0.29)}
+ nrd={0.29/width} nrs={0.29/width} sa=0 sb=0 sd=0

* shunt feedback
xrf d1 fb 0 sky130_fd_pr__res_high_po_1p41 L=1.6 mult=1 m=1
cf fb g1 2p

* drain tank and loss conductance
lld vdd ldmid 10n
rld ldmid d1 31
rl d1 vdd 150
ctank d1 0 100f

* wiring and second stage input
cwire_g1 g1 0 15f
cnext d1 0 80f

* copy of M1 for the small-signal capacitances
xmc dc gc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf={fingers}
+ ad={int((fingers+1)/2)*width/fingers*0.29} as={int((fingers+2)/2)*width/fingers*0.29}
+ pd={2*int((fingers+1)/2)*(width/fingers+0.29)} ps={2*int((fingers+2)/2)*(width/fingers+0.29)}
+ nrd={0.29/width} nrs={0.29/width} sa=0 sb=0 sd=0
vgc gc 0 dc 0.85 ac 0
vdc dc 0 dc 1.6 ac 0

.options sparse

.control
set num_threads=1
let k_boltzmann = 1.380649e-23
let t_sim = 300.15
let r_source = 115
let r_feedback = 647
let current_target = 8e-3
let omega_center = 2*pi*4e9
let omega_tank = 2*pi*2.5e9
let omega_q = 2*pi*4e9

foreach width 60 80 100 125 150 175 200 250 300
  let fingers = $width/5
  alterparam width=$width
  alterparam fingers=$&fingers
  reset

  * bias for 8 mA, repeated once the tank is set
  repeat 2
    let low = 0.3
    let high = 1.3
    repeat 24
      let middle = (low + high)/2
      alter vbias dc = middle
      op
      if -i(vdd) > const.current_target
        let const.high = const.middle
      else
        let const.low = const.middle
      end
      destroy
    end
    alter vgc dc = const.middle
    op
    let drain = v(d1)
    alter vdc dc = drain
    destroy

    * two-port of the copy at band centre
    alter vgc ac = 1
    alter vdc ac = 0
    ac lin 1 4G 4G
    let gm = real(-i(vdc))
    let cgd = imag(-i(vdc))/(-const.omega_center)
    let cgs = imag(-i(vgc))/const.omega_center - cgd
    set gm_value = "$&gm"
    set cgd_value = "$&cgd"
    set cgs_value = "$&cgs"
    destroy
    alter vgc ac = 0
    alter vdc ac = 1
    ac lin 1 4G 4G
    let gds = real(-i(vdc))
    let cdd = imag(-i(vdc))/const.omega_center - $cgd_value
    set gds_value = "$&gds"
    set cdd_value = "$&cdd"
    destroy
    alter vdc ac = 0

    * tank for G_F/C_gd = G_L/C_L at the target core impedance
    let ratio = const.r_source*$gm_value - 1
    let c_load = ratio*$cgd_value
    let l_drain = 1/(const.omega_tank^2*c_load)
    let r_drain = const.omega_q*l_drain/8
    let g_drain = r_drain/(r_drain^2 + (const.omega_center*l_drain)^2)
    let g_load = ratio/const.r_feedback - $gds_value - g_drain
    let c_tank = c_load - $cdd_value - 80e-15
    set clamped_value = no
    if g_load lt 1e-4
      let g_load = 1e-4
      set clamped_value = yes
    end
    if c_tank lt 1e-15
      let c_tank = 1e-15
      set clamped_value = yes
    end
    let r_load = 1/g_load
    let l_gate = 1/(const.omega_center^2*($cgs_value + 15e-15))
    set l_gate_value = "$&l_gate"
    set ratio_value = "$&ratio"
    alter lld = l_drain
    alter rld = r_drain
    alter rl = r_load
    alter ctank = c_tank
  end

  * stage 1 gain with the Q = 8 gate inductor
  alter llg = $l_gate_value
  let r_gate = const.omega_q*$l_gate_value/8
  alter rlg = r_gate
  ac lin 3 3.1G 4.8G
  let gain = mag(v(d1)/v(g1))
  let gain_low = gain[0]
  let gain_high = gain[2]
  set gain_low_value = "$&gain_low"
  set gain_high_value = "$&gain_high"
  destroy

  foreach q 5 8 12 20
    alter llg = $l_gate_value
    let r_gate = const.omega_q*$l_gate_value/$q
    alter rlg = r_gate
    noise v(d1) vsrc lin 18 3.1G 4.8G
    setplot noise1
    let factor = 1 + (inoise_spectrum^2 - 4*const.k_boltzmann*const.t_sim*const.r_source)/(4*const.k_boltzmann*290*const.r_source)
    let nf_db = 10*log10(factor)
    let nf_center = nf_db[9]
    let nf_worst = vecmax(nf_db)
    let lg_nh = $l_gate_value*1e9
    echo "row width=$width q=$q gm=$gm_value ratio=$ratio_value lg_nh=$&lg_nh gain_3g1=$gain_low_value gain_4g8=$gain_high_value nf_center_db=$&nf_center nf_worst_db=$&nf_worst clamped=$clamped_value"
    destroy all
  end
end
.endc
.end
