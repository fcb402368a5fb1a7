# ----------------------------------------------------------------------------
# stage_garbled.toml    sizing case that is not TOML
# ----------------------------------------------------------------------------

[stage
vref = 0.8
[stage.bias]
flavour = "nfet_01v8
