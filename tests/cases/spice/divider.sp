* resistor divider of the ngspice runner's tests
* ----------------------------------------------------------------------------
* divider.sp    a third of the supply at the middle node
* ----------------------------------------------------------------------------

* supply and divider
vdd     top     0        1.8
rhigh   top     middle   2k
rlow    middle  0        1k

.control
* operating point
op
let middle = v(middle)
let ratio  = v(middle) / v(top)
print middle ratio

* supply sweep
set wr_singlescale
set wr_vecnames
set filetype=binary
dc vdd 0 1.8 0.6
wrdata divider.txt v(middle) i(vdd)
write divider.raw v(middle) v(top)
.endc
.end
