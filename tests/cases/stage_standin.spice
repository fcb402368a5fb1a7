* behavioural stand-in of the stage
* ----------------------------------------------------------------------------
* stage_standin.spice    logistic stage with set offset, tail and droop
* ----------------------------------------------------------------------------
* The tail current is It = 4 uA (1 + slope (VIN - VREF)) and the output
* current It (1 - droop VOUT)/(1 + exp(-(VIN - VREF - offset)/0.035)). The
* tail node follows the higher input less 0.5 V.

.param offset = 0
.param slope  = 0
.param droop  = 0
.subckt sigmoid_stage VDD VSS VIN VREF IBIAS VOUT
rbias  IBIAS VSS  100k
btail  TAIL  VSS  v = max(v(VIN), v(VREF)) - 0.5
bdrain VDD   VSS  i = 4u * (1 + slope * (v(VIN) - v(VREF)))
bout   VDD   VOUT i = 4u * (1 + slope * (v(VIN) - v(VREF))) * (1 - droop * v(VOUT)) / (1 + exp(-(v(VIN) - v(VREF) - offset) / 0.035))
.ends sigmoid_stage
