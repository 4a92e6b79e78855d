* Bilowa detector

.subckt detector rf det vbd vdd vss

* carrier coupling, 5 pF with its bottom plate on rf
* The bottom plate's 35 fF to the tied shield below it then loads the match side, and the match is tuned on it.
XCc g rf cap_cmim w=57.7u l=57.7u

* gate bias from the tree, 40 kohm of rhigh
* A mark moves the gate's mean by about 0.5 mV through the gate's nonlinear capacitance, and
* the bias path bleeds that charge off during the mark. The same step comes back negative when
* the mark ends and must die within the space, so Cc times Rb and the vbd diode's 35 kohm
* is kept near 0.4 us. Rb is also the gate's main RF loss, and 40 kohm against 20 kohm
* raised the responsivity by 6 to 12% over the corners (sens bench).
XRb vbd g vss rhigh w=0.5u l=13.6u

* square-law PMOS, four fingers of the vbd reference diode, twice its current
XMd det g vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* diode load, twice the stage input device, so det rests at vref
XMl det det vss vss sg13_lv_nmos w=10u l=4u ng=10

* carrier filter
XCf det vss cap_cmim w=26u l=26u

.ends detector
