Bilowa chain gain and passband

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port, small signal reaches det through the series coil
Vs src 0 dc 0 ac 1
Rs src rfin 50

.control
ac dec 40 10 100meg

* gain from det to sl
let gain = db(v(xdut.sl)/v(xdut.det))
wrdata ac_gain.txt gain
meas ac gain_db find gain at=10e3
meas ac peak_db max gain

* band edges 3 dB under the peak
* A dead chain that peaks under 60 dB still shows edges relative to its own peak, which can
* meet the band rows. Its edges are put at the ends of the sweep instead, so both rows fail.
if peak_db ge 60
  let rel = gain - peak_db + 3
  meas ac f_low when rel=0 cross=1
  meas ac f_high when rel=0 cross=last
  let f_low_khz = f_low/1e3
  let f_high_khz = f_high/1e3
else
  let f_low_khz = 100e3
  let f_high_khz = 0.01
end
print f_low_khz f_high_khz
.endc

.end
