* Bilowa detector

.subckt detector rf det vbd vdd vss

* carrier coupling
XCc rf g cap_cmim w=80u l=80u

* gate bias from the tree, 100 kohm of rhigh
* A mark pumps about 60 pA of DC into the gate, and this resistor turns it into a gate shift
* that the chain sees as an offset after every mark. At 100 kohm the shift stays near 6 uV
* and dies in 1 us. The noise is kT/C on Cc, about 21 uV rms.
XRb vbd g vss rhigh w=0.5u l=34u

* square-law PMOS, four fingers of the vbd reference diode
XMd det g vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* diode load, twice the stage input device, so det rests at vref
XMl det det vss vss sg13_lv_nmos w=10u l=10u ng=10

* carrier filter
XCf det vss cap_cmim w=26u l=26u

* wire loads
Cw_g g vss 15f
Cw_det det vss 10f

.ends detector
