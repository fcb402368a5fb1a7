* measure file formats
* ----------------------------------------------------------------------------
* format.sp    ngspice wrdata files of the measure tests
* ----------------------------------------------------------------------------
* Run here with ngspice -b format.sp; the four files it writes are committed.

* input current into a divider with one pole at 3.04 MHz
iin  0      vout1  dc 0 ac 1
r1   vout1  0      100k
c1   vout1  0      1p
r2   vout1  vout2  10k
r3   vout2  0      100k

* supply drawn by a resistor alone
vdd  vdd    0      1.8
rdd  vdd    0      1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dc
dc iin -5u 5u 0.05u
let vout1   = v(vout1)
let vout2   = v(vout2)
let isupply = -i(vdd)
let d       = vout1 - vout2
wrdata dc_format.txt vout1 vout2 isupply

* ac
ac dec 20 1k 1g
let gain1 = mag(v(vout1))
let gain2 = mag(v(vout2))
wrdata ac_format.txt gain1 gain2

* noise
noise v(vout1, vout2) iin dec 20 1k 1meg
setplot noise1
wrdata noise_format.txt onoise_spectrum

* A new plot takes its first vector as the scale, so iin leads the row.
setplot new
let iin          = 5u
let dpeak        = vecmax(dc1.d)
let onoise_total = noise2.onoise_total
wrdata peak_format.txt dpeak onoise_total
.endc
.end
