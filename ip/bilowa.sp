* Bilowa wake-up receiver

.subckt bilowa rfin wake ibias vdd vss

* RF input and baseband chain
Xmatch rfin rf vdd vss match
Xcore rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss core

* decision
Xslicer sl vth wake vbc vdd vss slicer

* bias
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias

* wire loads between the core, the slicer and the bias tree
Cw_sl sl vss 10f
Cw_vref vref vss 30f

.ends bilowa
