Bilowa input reflection from 2.0 to 2.8 GHz

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port
Vs src 0 dc 0 ac 1
Rs src rfin 50

.control
ac lin 401 2.0G 2.8G

* reflection from the port voltage, the incident wave is v(src)/2
let s11 = 2*v(rfin)/v(src) - 1
let s11db = 20*log10(abs(s11))
meas ac s11_db find s11db at=2.4e9

* frequency of least reflection
let s11min = vecmin(s11db)
let atmin = s11db le s11min
let f_best_ghz = vecmax(atmin*real(frequency))/1e9
print f_best_ghz

* band below -8 dB
meas ac f_low when s11db=-8 fall=1
meas ac f_high when s11db=-8 rise=1
let f_low_ghz = f_low/1e9
let f_high_ghz = f_high/1e9
let band_mhz = (f_high - f_low)/1e6
print f_low_ghz f_high_ghz band_mhz

* reflection curve
let f_hz = real(frequency)
let s11_re = real(s11)
let s11_im = imag(s11)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.txt s11db s11_re s11_im
.endc

.end
