* inversion level of the pair of one sigmoid stage
* ----------------------------------------------------------------------------
* pair_inversion.sp    pair gm/ID at balance against its weak-inversion limit
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Set the kit path with setcs from the environment's PDK_ROOT, because set
* and circbyline lowercase their arguments and the kit's folder is sky130A.
setcs sourcepath = ( "$PDK_ROOT/sky130A/libs.tech/combined" )

* ----------------------------------------------------------------------------
* Bias and corners
* ----------------------------------------------------------------------------

set vref     = 0.80
set vout     = 0.50
set ibias    = 1u
set vgs_low  = 0.10
set sections = ( tt  ss       ff      sf  fs )
set names    = ( tt  ss_cold  ff_hot  sf  fs )
set celsius  = ( 27  -40      85      27  27 )

set finger   = xfinger.msky130_fd_pr__nfet_01v8_lvt

* ----------------------------------------------------------------------------
* Corner loop
* ----------------------------------------------------------------------------

let k = 1
foreach section $sections

  * stage as netlisted, one instance a finger
  circbyline * pair_inversion $section
  circbyline .lib sky130.lib.spice $section
  * Run from the repository root after make design, because the stage
  * netlist is a build product and its path is relative to the root.
  circbyline .include build/netlist/sigmoid_stage.spice
  circbyline .temp $celsius[$&k]
  circbyline vdd     vdd   0     1.8
  circbyline vref    vref  0     $vref
  circbyline vin     vin   0     $vref
  circbyline vout    vout  0     $vout
  circbyline ibias   vdd   ibias $ibias
  circbyline xstage  vdd   0     vin   vref  ibias vout  sigmoid_stage

  * single input finger, VDS and VSB set after the balance point
  circbyline vsource s     0     0
  circbyline vdrain  d     s     0
  circbyline vgs     g     s     0
  circbyline xfinger d     g     s     0     sky130_fd_pr__nfet_01v8_lvt w=5 l=1
  circbyline .end

  * Save the finger before any analysis, because ngspice otherwise keeps
  * only its value at the last sweep point.
  save v(xstage.tail) v(xstage.x1) v(g) v(s) @m.{$finger}[gm] @m.{$finger}[id]

  * balance point, summed over the fingers
  op
  let gm_pair = 0
  let id_pair = 0
  let current = 0
  let j = 1
  while j <= 16
    let gm_pair = gm_pair + @m.xstage.xinput_{$&j}.msky130_fd_pr__nfet_01v8_lvt[gm]
    let id_pair = id_pair + abs(@m.xstage.xinput_{$&j}.msky130_fd_pr__nfet_01v8_lvt[id])
    let current = current + abs(@m.xstage.xinput_{$&j}.msky130_fd_pr__nfet_01v8_lvt[id])
    let current = current + abs(@m.xstage.xreference_{$&j}.msky130_fd_pr__nfet_01v8_lvt[id])
    let j = j + 1
  end
  let gmid_pair = gm_pair / id_pair
  let v_tail    = v(xstage.tail)
  let vgs_bal   = $vref - v_tail
  let vds_bal   = v(xstage.x1) - v_tail

  * Keep the balance figures as variables, because the sweep below makes
  * a new current plot and the vectors of the op plot drop out of reach.
  let it_ua   = nint(current * 1e6 * 1000) / 1000
  let g_pair  = nint(gmid_pair * 10) / 10
  let vgs_mv  = nint(vgs_bal * 1000)
  let vds_mv  = nint(vds_bal * 1000)
  let vsb_mv  = nint(v_tail * 1000)
  set it_ua   = $&it_ua
  set g_pair  = $&g_pair
  set g_exact = $&gmid_pair
  set vgs_mv  = $&vgs_mv
  set vds_mv  = $&vds_mv
  set vsb_mv  = $&vsb_mv

  * single finger at the balance VDS and VSB
  alter vsource dc = $&v_tail
  alter vdrain  dc = $&vds_bal

  * VGS from balance into deep subthreshold
  dc vgs $&vgs_bal $vgs_low -0.001
  let gmid_sweep = @m.{$finger}[gm] / abs(@m.{$finger}[id])
  let gmid_weak  = vecmax(gmid_sweep)
  let at_weak    = vecmax((gmid_sweep >= gmid_weak) * (v(g) - v(s)))

  * corner figures, UT = kT/q
  let ut      = boltz * ($celsius[$&k] + 273.15) / echarge
  let n       = 1 / (ut * gmid_weak)
  let g_weak  = nint(gmid_weak * 10) / 10
  let ratio   = nint($g_exact / gmid_weak * 1000) / 10
  let n_r     = nint(n * 1000) / 1000
  let ut_mv   = nint(ut * 1e4) / 10
  let at_mv   = nint(at_weak * 1000)
  echo
  echo "corner $names[$&k], $celsius[$&k] C, balance at VIN = $vref V, VOUT = $vout V"
  echo "  It                    $it_ua uA"
  echo "  balance bias          VGS $vgs_mv mV, VDS $vds_mv mV, VSB $vsb_mv mV"
  echo "  pair gm/ID            $g_pair at balance, sum of 16 input fingers"
  echo "  weak gm/ID            $&g_weak, greatest at VGS = $&at_mv mV"
  echo "  ratio                 $&ratio %"
  echo "  slope factor n        $&n_r with UT = $&ut_mv mV"

  remcirc
  let k = k + 1
end
.endc

.end
