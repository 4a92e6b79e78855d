* Bilowa wake-up receiver

.subckt bilowa rfin wake ibias vdd vss

* RF input
Xmatch rfin rf vss match
Xdet rf det vbd vdd vss detector

* baseband chain
* Stage 1 takes the unfiltered source bias, and stages 2 and 3 the filtered one.
Xamp1 det a1 vref vbl vbt vcl vdd vss amp
Xamp2 a1 a2 vref vblf vbt vcl vdd vss amp
Xamp3 a2 sl vref vblf vbt vcl vdd vss amp

* decision
Xslicer sl vth wake vbc vdd vss slicer

* bias
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias

* wire loads between blocks
Cw_det det vss 10f
Cw_a1 a1 vss 10f
Cw_a2 a2 vss 10f
Cw_sl sl vss 10f
Cw_vref vref vss 30f

.ends bilowa
