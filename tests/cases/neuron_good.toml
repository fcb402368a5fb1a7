# ----------------------------------------------------------------------------
# neuron_good.toml    sizing case of the whole cell for the unit tests
# ----------------------------------------------------------------------------

[stage]
vref       = 0.8
ibias      = 1e-6
tail_units = 3
vout_top   = 1.36

[stage.bias]
flavour    = "nfet_01v8"
w          = 1.0
l          = 2.0
fingers    = 1

[stage.tail]
flavour    = "nfet_01v8"
w          = 1.0
l          = 2.0
fingers    = 3

[stage.input]
flavour    = "nfet_01v8_lvt"
w          = 2.0
l          = 1.0
fingers    = 4

[stage.reference]
flavour    = "nfet_01v8_lvt"
w          = 2.0
l          = 1.0
fingers    = 4

[stage.load]
flavour    = "pfet_01v8"
w          = 1.0
l          = 2.0
fingers    = 2

[stage.load_ref]
flavour    = "pfet_01v8"
w          = 1.0
l          = 2.0
fingers    = 2

[stage.mirror]
flavour    = "pfet_01v8"
w          = 1.0
l          = 2.0
fingers    = 2

[neuron]
vref1                = 0.8
vref2                = 0.8
wide_fingers         = 5
narrow_fingers       = 3

[neuron.rab_n]
flavour    = "nfet_01v8_lvt"
w          = 1.0
l          = 4.0
fingers    = 1

[neuron.rab_p]
flavour    = "pfet_01v8_lvt"
w          = 1.0
l          = 4.0
fingers    = 4

[neuron.load]
model      = "res_xhigh_po_0p69"
l          = 50.0

[gain]
lowest     = [1.8, 0.0]
nominal    = [1.7, 0.1]
ladder     = [[1.75, 0.05], [1.70, 0.10], [1.65, 0.15]]
held       = 2
