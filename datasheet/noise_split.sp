Bilowa noise at sl by device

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
* integrated output noise, 100 Hz to 1 MHz, with each device's part
noise v(xdut.sl) Vs dec 40 100 1meg 1
setplot noise2
print all > noise_split.txt
.endc

.end
