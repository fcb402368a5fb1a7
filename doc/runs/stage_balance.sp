* branch currents of the stage against the bench's offset
* ----------------------------------------------------------------------------
* stage_balance.sp    pair balance and mirror ratio over the sweep
* ----------------------------------------------------------------------------
* Run through doc/runs/stage_balance.sh, which sets the corner and temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include build/netlist/sigmoid_stage.spice
.temp TEMP

* supplies and references, as the stage bench has them
vdd     vdd     0        1.8
vsupply vdd     vdd_dut  0
ibias   vdd     ibias    1u
vref    vref    0        0.8
vin     vin     0        0.8
vout    vout    0        0.5

* device under test
xdut vdd_dut 0 vin vref ibias vout sigmoid_stage

.control
set num_threads=1

* Save the load currents before the sweep, because ngspice otherwise keeps
* only their value at the last sweep point.
save all @m.xdut.xload_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xload_ref_1.msky130_fd_pr__pfet_01v8_lvt[id]
dc vin 0.6 1.0 0.001

* branch currents, two load fingers a side
let i1    = 2 * abs(@m.xdut.xload_1.msky130_fd_pr__pfet_01v8_lvt[id])
let i2    = 2 * abs(@m.xdut.xload_ref_1.msky130_fd_pr__pfet_01v8_lvt[id])
let iout  = i(vout)
let itail = i(vsupply) - iout
let ratio = iout / i1

* balance of the pair and the bench's offset
let share      = iout / itail
let share_half = (share[0] + share[length(share) - 1]) / 2
meas dc vin_balance find v(vin) when i1=i2
meas dc vin_offset  find v(vin) when share=share_half
let balance_mv   = (vin_balance - 0.8) * 1000
let offset_mv    = (vin_offset - 0.8) * 1000

* mirror ratio at balance and at the top of the sweep
let ratio_balance = ratio[200]
let ratio_top     = ratio[length(ratio) - 1]
print balance_mv offset_mv ratio_balance ratio_top
.endc
.end
