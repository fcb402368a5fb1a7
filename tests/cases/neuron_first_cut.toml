# ----------------------------------------------------------------------------
# neuron_first_cut.toml    first-cut sizes that the noise bench case ran
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

[stage]
vref       = 0.80       # V
ibias      = 1.0e-6     # A
tail_units = 4
vout_top   = 1.36       # V, a 1.0 V swing at tt grows 1.36 times with high resistors

# widths of one finger and lengths in um

[stage.bias]
flavour = "nfet_01v8"
w       = 0.42
l       = 2.00
fingers = 1
reason  = "narrowest finger at the longest mirror length, the lowest gm/ID a mirror reaches at 1 uA"

[stage.tail]
flavour = "nfet_01v8"
w       = 0.42
l       = 2.00
fingers = 4
reason  = "four copies of the bias finger, to be netlisted one instance a finger"

[stage.input]
flavour = "nfet_01v8_lvt"
w       = 5.00
l       = 1.00
fingers = 16
reason  = "lvt at VREF 0.8 V keeps the tail in saturation at ss_cold, where nfet_01v8 leaves it in triode, and 80 squares lower VGS further"

[stage.reference]
flavour = "nfet_01v8_lvt"
w       = 5.00
l       = 1.00
fingers = 16
reason  = "matched to the input device"

[stage.load]
flavour = "pfet_01v8_lvt"
w       = 1.73
l       = 2.00
fingers = 2
reason  = "a pfet_01v8 diode drops so much at ss_cold that the input device enters triode at VIN = VREF + 0.2 V"

[stage.load_ref]
flavour = "pfet_01v8_lvt"
w       = 1.73
l       = 2.00
fingers = 2
reason  = "matched to the load"

[stage.mirror]
flavour = "pfet_01v8_lvt"
w       = 1.73
l       = 2.00
fingers = 2
reason  = "matched to the load it mirrors"

# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

[neuron]
vref1                = 0.80     # V, node A of R_AB
vref2                = 0.80     # V, reference of both stages
wide_fingers         = 20
narrow_fingers       = 12
reason               = "the first cut's 32 pair fingers split 20 to 12, so that K = (20/12)^2 = 2.78 and d = ln K = 1.02"

# R_AB, one finger of the tables' width each
[neuron.rab_n]
flavour = "nfet_01v8_lvt"
w       = 1.00
l       = 4.00
fingers = 1
reason  = "W/L of 1/4 against the PMOS's 4/4 keeps the two devices' beta near equal, where their slopes cancel best"

[neuron.rab_p]
flavour = "pfet_01v8_lvt"
w       = 1.00
l       = 4.00
fingers = 4
reason  = "four 1 um fingers at 4 um give 26 to 35 kOhm with the NMOS at the lowest gain over the corners, from the tables"

# output load of each stage, to VSS
[neuron.load]
model  = "res_xhigh_po_0p69"
l      = 79.3
reason = "250 kOhm at tt turns the stage's 3.9 uA of full output into a 1.0 V swing"

# ----------------------------------------------------------------------------
# Gain settings
# ----------------------------------------------------------------------------

# [VN, VP] in V, from the lowest gain toward higher R_AB
[gain]
lowest  = [1.800, 0.000]
nominal = [1.700, 0.100]
ladder  = [
    [1.770, 0.030],
    [1.740, 0.060],
    [1.710, 0.090],
    [1.680, 0.120],
    [1.650, 0.150],
    [1.620, 0.180],
    [1.590, 0.210],
    [1.560, 0.240],
    [1.530, 0.270],
    [1.500, 0.300],
    [1.470, 0.330],
    [1.440, 0.360],
]
held    = 10
reason  = "30 mV steps of both gates toward mid-rail reach four times the lowest R_AB at every corner, ff_hot last near 0.33 V of travel, in 12 sweeps that fit the CI budget"
