* Bilowa detector

.subckt detector rf det vbd vdd vss

* carrier coupling
XCc rf g cap_cmim w=80u l=80u

* gate bias from the tree, 20 kohm of rhigh
* A mark moves the gate's mean by about 0.5 mV through the gate's nonlinear capacitance, and
* the bias path bleeds that charge off during the mark. The same step comes back negative when
* the mark ends and must die within the space, so Cc (20 k + 1/gm of the vbd diode) is near 0.5 us.
XRb vbd g vss rhigh w=0.5u l=6.8u

* square-law PMOS, four fingers of the vbd reference diode, twice its current
XMd det g vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* diode load, twice the stage input device, so det rests at vref
XMl det det vss vss sg13_lv_nmos w=10u l=4u ng=10

* carrier filter
XCf det vss cap_cmim w=26u l=26u

.ends detector
