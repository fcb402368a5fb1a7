* drain current per micrometre at three finger widths
* ----------------------------------------------------------------------------
* finger_width.sp    width binning against the tables' one-micrometre finger
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Set the kit path with setcs from the environment's PDK_ROOT, because set
* and circbyline lowercase their arguments and the kit's folder is sky130A.
setcs sourcepath = ( "$PDK_ROOT/sky130A/libs.tech/combined" )

circbyline * finger_width
circbyline .lib sky130.lib.spice tt
circbyline .temp 27

* nfet_01v8_lvt at 0.40 V, pfet_01v8_lvt at 0.50 V, both at 0.9 V of drain
circbyline vgn   gn    0     0.40
circbyline vdn   dn    0     0.90
circbyline vgp   gp    0     -0.50
circbyline vdp   dp    0     -0.90
circbyline xn042 dn    gn    0     0     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
circbyline xn1   dn    gn    0     0     sky130_fd_pr__nfet_01v8_lvt w=1    l=1
circbyline xn5   dn    gn    0     0     sky130_fd_pr__nfet_01v8_lvt w=5    l=1
circbyline xp1   dp    gp    0     0     sky130_fd_pr__pfet_01v8_lvt w=1    l=2
circbyline xp2   dp    gp    0     0     sky130_fd_pr__pfet_01v8_lvt w=2    l=2
circbyline xp5   dp    gp    0     0     sky130_fd_pr__pfet_01v8_lvt w=5    l=2
circbyline .end

op

* current per micrometre against that of the 1 um finger
let n1       = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
let n042_n1  = @m.xn042.msky130_fd_pr__nfet_01v8_lvt[id] / 0.42 / n1
let n5_n1    = @m.xn5.msky130_fd_pr__nfet_01v8_lvt[id] / 5 / n1
let p1       = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
let p2_p1    = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id] / 2 / p1
let p5_p1    = @m.xp5.msky130_fd_pr__pfet_01v8_lvt[id] / 5 / p1
print n1 n042_n1 n5_n1 p1 p2_p1 p5_p1
.endc
.end
