Bilowa offset servo loop gain, one probe a loop

* receiver as in the core, with each servo loop broken at its vs by a probe
* The leaf cells are extracted, and the core's own wiring is estimated below.
Xmatch rfin rf vdd vss match
Xdet rf det vbd vdd vss detector
Xstage1 det a1 vsi1 vbl vcl vdd vss gain_stage
Xservo1 a1 vref vso1 vbt vdd vss servo
Xstage2 a1 a2 vsi2 vblf vcl vdd vss gain_stage
Xservo2 a2 vref vso2 vbt vdd vss servo
Xstage3 a2 sl vsi3 vblf vcl vdd vss gain_stage
Xservo3 sl vref vso3 vbt vdd vss servo
Xslicer sl vth wake vbc vdd vss slicer
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias

* core wiring from its extraction, and the wire loads of bilowa
Cw_det det vss 2f
Cw_a1 a1 vss 9f
Cw_a2 a2 vss 7f
Cw_sl sl vss 28f
Cw_vref vref vss 30f

* probes: series voltage injection between the servo output and the M4 gate
* Voltage injection alone is exact enough here, because the M4 gate (about 0.1 pF) is a
* hundred times higher in impedance than the servo output with its 45 pF Cint.
Vp1 vso1 vsi1 dc 0 ac 0
Vp2 vso2 vsi2 dc 0 ac 0
Vp3 vso3 vsi3 dc 0 ac 0

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg
Rs rfin vss 50

.control
foreach k 1 2 3
  * inject in loop k, T = -v(return)/v(forward)
  alter vp$k acmag = 1
  ac dec 20 10m 10meg
  let t = -v(vso$k)/v(vsi$k)
  alter vp$k acmag = 0

  * check the loop sign at 10 mHz
  * The servo's own pole sits near 1 Hz, so the phase there is within a degree of its DC value.
  let lf_phase_deg = ph(t[0])*180/pi
  let lf_negative = real(t[0]) gt 0

  * crossover and phase margin, wrapped into -180 to 180
  let t_db = db(t)
  let t_ph = cph(t)*180/pi
  meas ac f_unity when t_db=0 fall=1
  meas ac ph_unity find t_ph at=f_unity
  let pm_deg = 180 + ph_unity
  let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)

  * A loop that is positive at low frequency is unstable whatever its phase at unity gain,
  * so its margin is printed as -180.
  if lf_negative eq 0
    let pm_deg = -180
  end
  let f_unity_hz = f_unity
  print lf_phase_deg pm_deg f_unity_hz
end
.endc

.end
