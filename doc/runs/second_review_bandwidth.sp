* bandwidth of the derivative at its peak
* ----------------------------------------------------------------------------
* second_review_bandwidth.sp    two stages, ac from V_B at the peak
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/sigmoid_stage.spice

* supplies and references, stage 2 shifted by 7.7 mV
vdd    vdd    0      1.8
ibias1 vdd    ibias1 1u
ibias2 vdd    ibias2 1u
vref1  vref1  0      0.8
vref2  vref2  0      0.8077
vb     vb     0      dc 0.8 ac 1

* two stages into output poles 5 % apart
xstage1 vdd 0 vb vref1 ibias1 vout1 sigmoid_stage
xstage2 vdd 0 vb vref2 ibias2 vout2 sigmoid_stage
rload1  vout1  0  333k
rload2  vout2  0  333k
cload1  vout1  0  1.0p
cload2  vout2  0  1.05p

.control
set num_threads=1

* input of the derivative peak
dc vb 0.70 0.90 0.0002
let derivative = v(vout1) - v(vout2)
meas dc peak max derivative
meas dc vpeak max_at derivative
alter vb dc = $&vpeak

* each output and their difference
ac dec 50 1k 100meg
let gain1 = vm(vout1)
let gain2 = vm(vout2)
let gaind = vm(vout1, vout2)
meas ac gain1_low find gain1 at=1k
meas ac gain2_low find gain2 at=1k
meas ac gaind_low find gaind at=1k
meas ac gaind_high max gaind
let corner1 = gain1_low / sqrt(2)
let corner2 = gain2_low / sqrt(2)
let cornerd = gaind_low / sqrt(2)
meas ac bandwidth1 when gain1=corner1 fall=1
meas ac bandwidth2 when gain2=corner2 fall=1
meas ac bandwidthd when gaind=cornerd fall=1
.endc
.end
