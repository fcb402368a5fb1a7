* behavioural stand-in of the stage
* ----------------------------------------------------------------------------
* stage_standin.spice    logistic stage with a set offset and tail
* ----------------------------------------------------------------------------
* The output current is It/(1 + exp(-(VIN - VREF - offset)/0.035)) with
* It = 4 uA, and the tail node follows the higher input less 0.5 V.

.param offset = 0
.subckt sigmoid_stage VDD VSS VIN VREF IBIAS VOUT
rbias  IBIAS VSS  100k
btail  TAIL  VSS  v = max(v(VIN), v(VREF)) - 0.5
bout   VDD   VOUT i = 4u / (1 + exp(-(v(VIN) - v(VREF) - offset) / 0.035))
bdrain VDD   VSS  i = 4u
.ends sigmoid_stage
