* one multi-finger instance against one instance a finger
* ----------------------------------------------------------------------------
* finger_binning.sp    tail current of both netlist forms
* ----------------------------------------------------------------------------
* Run through doc/runs/finger_binning.sh, which sets the corner and wnflag.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option WNFLAG

* bias diode fed 1 uA
vdd   vdd   0     1.8
ibias vdd   gate  1u
xbias gate  gate  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2

* tail at 0.3 V, one instance of four fingers
vone  one   0     0.3
xone  one   gate  0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=4

* tail at 0.3 V, four instances of one finger
vfour four  0     0.3
xfour_1 four gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xfour_2 four gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xfour_3 four gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xfour_4 four gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2

.control
set num_threads=1
op
let one_ua   = -i(vone) * 1e6
let four_ua  = -i(vfour) * 1e6
let ratio    = one_ua / four_ua
print one_ua four_ua ratio
.endc
.end
