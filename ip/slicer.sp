* Bilowa slicer

.subckt slicer in th wake vbc vdd vss

* Bias the pair from vbc
XMtail1 tail vbc vdd vdd sg13_lv_pmos w=1u l=8u $ reference unit, 70 nA
XMtail2 tail vbc vdd vdd sg13_lv_pmos w=1u l=8u $ reference unit, 70 nA
XMtail3 tail vbc vdd vdd sg13_lv_pmos w=1u l=8u $ reference unit, 70 nA

* Compare in with th
* Place the pair units ABBA in one well tied to tail. The source then follows
* the input, which removes body effect and keeps the load on in small.
XMin1 mirror in tail tail sg13_lv_pmos w=3u l=2.5u $ weak inversion, 15 um2 per side for 0.8 mV sigma
XMth1 stage1 th tail tail sg13_lv_pmos w=3u l=2.5u $ matched to XMin1
XMth2 stage1 th tail tail sg13_lv_pmos w=3u l=2.5u $ matched to XMin1
XMin2 mirror in tail tail sg13_lv_pmos w=3u l=2.5u $ matched to XMin1

* Mirror the in side onto stage1
* Three 10 um devices in series a side stay inside the model's length range.
XMmirror1a mirror mirror m1a vss sg13_lv_nmos w=1u l=10u $ low W/L keeps its gm near half the pair's, so its offset share stays low
XMmirror1b m1a mirror m1b vss sg13_lv_nmos w=1u l=10u
XMmirror1c m1b mirror vss vss sg13_lv_nmos w=1u l=10u
XMmirror2a stage1 mirror m2a vss sg13_lv_nmos w=1u l=10u $ matched to XMmirror1
XMmirror2b m2a mirror m2b vss sg13_lv_nmos w=1u l=10u
XMmirror2c m2b mirror vss vss sg13_lv_nmos w=1u l=10u

* Amplify to full swing
XMgain stage2 stage1 vss vss sg13_lv_nmos w=0.3u l=5u $ near the mirror current density, small gate for speed
XMload stage2 vbc vdd vdd sg13_lv_pmos w=1u l=8u $ reference unit, 70 nA

* Square up the edge
* The first inverter is starved by a long device with its gate on vss, not on
* vbc. A vbc starve device or the stage2 load kicks vbc on every edge, and the
* kick reaches the tail and makes the output chatter on a slow input.
XMstarvea starve vss sa vdd sg13_lv_pmos w=0.15u l=10u $ four in series limit crowbar current to about 0.14 uA
XMstarveb sa vss sb vdd sg13_lv_pmos w=0.15u l=10u
XMstarvec sb vss sc vdd sg13_lv_pmos w=0.15u l=10u
XMstarved sc vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XMinv1p wakeb stage2 starve vdd sg13_lv_pmos w=0.3u l=0.5u $ small load on stage2
XMinv1n wakeb stage2 vss vss sg13_lv_nmos w=0.3u l=0.5u $ small load on stage2
XMinv2p wake wakeb vdd vdd sg13_lv_pmos w=0.15u l=1u $ narrow and long for little crowbar current, still drives 13 fF in a few ns
XMinv2n wake wakeb vss vss sg13_lv_nmos w=0.15u l=1u $ narrow and long for little crowbar current, still drives 13 fF in a few ns

* Hold vbc against the stage2 load
XCvbc vbc vdd cap_cmim w=30u l=30u $ 1.35 pF holds the load's kick on vbc near 1 mV

* Wire loads
Cwire_tail tail vss 2f
Cwire_mirror mirror vss 2f
Cwire_stage1 stage1 vss 2f
Cwire_stage2 stage2 vss 2f
Cwire_wakeb wakeb vss 1f

.ends slicer
