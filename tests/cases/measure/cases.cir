* measure cases: band-pass AC response and a tone with known HD3
* ------------------------------------------------------------------------------
* tests/cases/measure/cases.cir    reader cases written by ngspice
* ------------------------------------------------------------------------------

* gain 10, high-pass at 1 MHz, low-pass at 500 MHz
vin in 0 dc 0 ac 1
c1 in hp 159.15494p
r1 hp 0 1k
e1 buf 0 hp 0 10
r2 buf out 1k
c2 out 0 0.31830989p

* 100 mV tone at 20 MHz, HD2 at -40 dBc, HD3 at -45 dBc, 5 mV offset
btone tone 0 v = 5m + 0.1*sin(2*pi*20e6*time) + 1m*sin(4*pi*20e6*time + 0.3)
+ + 0.1*0.0056234133*sin(6*pi*20e6*time + 1.1)
rtone tone 0 1k

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 5g
let h = v(out)/v(in)
wrdata ac_bandpass.txt h
tran 0.1n 200n 0 0.2n
wrdata tran_tone.txt v(tone)
.endc
.end
