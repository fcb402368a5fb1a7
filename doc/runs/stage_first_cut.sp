* operating points of one sigmoid stage
* ----------------------------------------------------------------------------
* stage_first_cut.sp    sigmoid_stage operating points at five corners
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Bin by finger width, because ngspice otherwise picks the model bin from the
* total width of a multi-finger instance, which cut the tail current by a third.
set wnflag = 1

* Set the kit path with setcs from the environment's PDK_ROOT, because set
* and circbyline lowercase their arguments and the kit's folder is sky130A.
setcs sourcepath = ( "$PDK_ROOT/sky130A/libs.tech/combined" )

* ----------------------------------------------------------------------------
* Bias and corners
* ----------------------------------------------------------------------------

set vref    = 0.80
set vout    = 1.00
set ibias   = 1u
set corners = ( tt  ss  ff  sf  fs )
set celsius = ( 27 -40  85  27  27 )

let vin_low  = $vref - 0.2
let vin_high = $vref + 0.2
* sweep index of VIN = VREF
let balance  = 20

set names   = ( bias tail input reference load load_ref mirror )
set devices = ( xbias.msky130_fd_pr__nfet_01v8 xtail1.msky130_fd_pr__nfet_01v8 xinput.msky130_fd_pr__nfet_01v8_lvt xreference.msky130_fd_pr__nfet_01v8_lvt xload.msky130_fd_pr__pfet_01v8_lvt xload_ref.msky130_fd_pr__pfet_01v8_lvt xmirror.msky130_fd_pr__pfet_01v8_lvt )

* ----------------------------------------------------------------------------
* Corner loop
* ----------------------------------------------------------------------------

* Each circuit loaded into the same process loads slower than the one before
* (about 7, 22 and 42 s for the first three), so the run takes about 4 minutes.
let k = 1
foreach corner $corners

  * stage netlist
  circbyline * sigmoid_stage $corner
  circbyline .lib sky130.lib.spice $corner
  circbyline .temp $celsius[$&k]
  circbyline vdd        vdd   0     1.8
  circbyline vref       vref  0     $vref
  circbyline vin        vin   0     $vref
  circbyline vout       vout  0     $vout
  circbyline ibias      vdd   ibias $ibias
  circbyline xbias      ibias ibias 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1
  circbyline xinput     x1    vin   tail  0   sky130_fd_pr__nfet_01v8_lvt w=80   l=1 nf=16
  circbyline xreference x2    vref  tail  0   sky130_fd_pr__nfet_01v8_lvt w=80   l=1 nf=16
  circbyline xload      x1    x1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=2 nf=2
  circbyline xload_ref  x2    x2    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=2 nf=2
  circbyline xmirror    vout  x1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=2 nf=2
  * Write the tail as four copies of the bias finger, because the kit computes
  * its corner shift of threshold from the total width of an instance, which
  * would move It by about 13 % at sf and fs.
  circbyline xtail1     tail  ibias 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1
  circbyline xtail2     tail  ibias 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1
  circbyline xtail3     tail  ibias 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1
  circbyline xtail4     tail  ibias 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1
  circbyline .end

  * Save the device quantities before the sweep, because ngspice otherwise
  * keeps only their value at the last sweep point.
  foreach device $devices
    save @m.{$device}[id] @m.{$device}[gm] @m.{$device}[vds] @m.{$device}[vdsat] @m.{$device}[vth]
  end
  save v(tail)

  * VIN over VREF +/- 0.2 V
  dc vin $&vin_low $&vin_high 0.01

  * tail and pair
  let tail_vdsat  = abs(@m.xtail1.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_gmid   = @m.xtail1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xtail1.msky130_fd_pr__nfet_01v8[id])
  let current     = abs(@m.xinput.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
  let gmid_input  = @m.xinput.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xinput.msky130_fd_pr__nfet_01v8_lvt[id])
  let gmid_ref    = @m.xreference.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
  let vth_pair    = @m.xreference.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vth_load    = abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[vth])
  let load_low    = abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[id])

  * corner rows
  let it_ua       = nint(current[balance] * 1e6 * 1000) / 1000
  let g_input     = nint(gmid_input[balance] * 10) / 10
  let g_ref       = nint(gmid_ref[balance] * 10) / 10
  let vth_pair_mv = nint(vth_pair[balance] * 1000)
  let vth_load_mv = nint(vth_load[balance] * 1000)
  let t_vds       = nint(v(tail)[0] * 1000)
  let t_vds_min   = nint(vecmin(v(tail)) * 1000)
  let t_vdsat     = nint(tail_vdsat[0] * 1000)
  let t_hand      = nint(2000 / tail_gmid[0])
  let t_gmid      = nint(tail_gmid[0] * 10) / 10
  let l_low_na    = nint(load_low[0] * 1e9)
  echo
  echo "corner $corner, $celsius[$&k] C, balance at VIN = $vref V"
  echo "  It                    $&it_ua uA"
  echo "  pair gm/ID            $&g_input input, $&g_ref reference"
  echo "  threshold             $&vth_pair_mv mV pair, $&vth_load_mv mV load"
  echo "  load current          $&l_low_na nA at VIN = $&vin_low V"
  echo "  tail at VIN = $&vin_low V  VDS $&t_vds mV (lowest of sweep $&t_vds_min mV), vdsat $&t_vdsat mV, gm/ID $&t_gmid, 2/(gm/ID) $&t_hand mV"

  * lowest margin of every device over the sweep
  let j = 1
  foreach device $devices
    let vds     = abs(@m.{$device}[vds])
    let gmid    = @m.{$device}[gm] / abs(@m.{$device}[id])
    let by_bsim = nint(vecmin(vds - abs(@m.{$device}[vdsat]) - 0.05) * 1000)
    let by_hand = nint(vecmin(vds - 2 / gmid - 0.05) * 1000)
    let g_bal   = nint(gmid[balance] * 10) / 10
    echo "  $names[$&j] margin $&by_bsim mV by vdsat, $&by_hand mV by 2/(gm/ID), gm/ID $&g_bal at balance"
    let j = j + 1
  end

  remcirc
  let k = k + 1
end
.endc

.end
