# ----------------------------------------------------------------------------
# stage_good.toml    sizing case of the stage for the unit tests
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
