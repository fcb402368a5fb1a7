=============
sigmoid_stage
=============

1. Description
==============

The cell is one differential stage of the sigmoid neuron. An nfet_01v8_lvt
pair compares VIN with VREF on a tail current mirrored four times from the
current fed into IBIAS. Each pair device has a diode-connected pfet_01v8_lvt
load, and a mirror copies the current of the input branch to VOUT, so that
the output current is close to logistic in VIN − VREF. The sizes are those
that ``awagm size`` writes into ``build/design/sigmoid_neuron.json``, the
first cut of Stage first cut with the bias device and tails at 0.84/4 µm
(Pair and R_AB study, section 2). The output load, the ratioed pair of
stage 2 and R_AB belong to the whole cell.

The pair is not in weak inversion. At balance its gm/ID is 23 to 32 S/A,
which is 79 to 88 % of the weak-inversion gm/ID of the same device, and it
lies furthest from weak inversion at ss_cold (Stage first cut, section 3.2).

2. Pins
=======

The pins are listed in the table below, in the order of the schematic.

=======  ==========  ========================================
Pin      Kind        Function
=======  ==========  ========================================
VDD      supply      1.8 V
VSS      ground      substrate and NMOS bodies
VIN      analog in   input of the pair, V_B in the cell
VREF     reference   reference of the pair, 0.80 V
IBIAS    bias in     1 µA into the pin
VOUT     analog out  output current, from VDD
=======  ==========  ========================================

3. Layout
=========

The layout is drawn by ``awagm layout`` with the project's own klayout.db
primitives. The NMOS devices lie in a row over a substrate tap strip on VSS,
and the PMOS devices in a mirrored row in an n-well over a tap strip on VDD.
Seven met1 tracks run between the rows, and each terminal reaches its track
on a met2 stub. Every pin is labelled on met1.

The sign-off figures of the layout are given in the table below. They were
made by ``signoff run signoff/sigmoid_neuron.toml`` on the design of this
commit.

=================  ===============================================
Check              Result
=================  ===============================================
DRC                no violation, KLayout deck and Magic
LVS                43 devices and 6 ports match
Extraction         117.1 fF of wiring capacitance
Area               984.25 µm²
=================  ===============================================

4. Electrical characteristics
=============================

4.1 Bench
---------

The stage bench feeds 1 µA into IBIAS and holds VOUT at 0.5 V while it sweeps
VIN from VREF − 0.2 V to VREF + 0.2 V in 1 mV steps. It then holds VIN at
VREF + 0.2 V, where the input branch carries the whole tail current, and
sweeps VOUT from 0 V to 1.36 V in 10 mV steps. 1.36 V is the top of the
output swing, a 1.0 V swing at tt grown 1.36 times with high resistors. The
tail current is the current drawn from VDD less the output current. The
figures that the bench prints are defined in the table below.

==================  ========================================================
Figure              Definition
==================  ========================================================
offset_mv           VIN − VREF at which the output current over the tail
                    current lies half way between its values at the two ends
                    of the input sweep
midpoint_shift_mv   VIN − VREF at which the output current is the mean of its
                    values at the two ends of the input sweep
tail_v_min          lowest tail node voltage over the input sweep
tail_drop_pct       spread of the tail current over the input sweep, in
                    percent of its largest value
iout_max_ua         largest output current over the input sweep
ratio_bottom        output current over tail current at VOUT = 0 V
ratio_top           output current over tail current at VOUT = 1.36 V
droop_pct           fall from ratio_bottom to ratio_top, in percent of
                    ratio_bottom
==================  ========================================================

4.2 Figures at the corners
--------------------------

The figures below are from the extracted netlist at each corner, made by
``signoff sim signoff/sigmoid_neuron.toml stage --corner CORNER --samples 0``
on the design of this commit.

=======  ===========  ==============  ============  =============  ============
Corner   Offset (mV)  Midpoint shift  Tail min (V)  Tail drop (%)  Iout max
                      (mV)                                         (µA)
=======  ===========  ==============  ============  =============  ============
tt       −0.91        1.35            0.343         3.36           3.93
ss_cold  −0.76        1.93            0.275         4.61           3.77
ff_hot   −1.11        0.80            0.402         2.55           4.03
sf       −0.82        1.35            0.367         3.23           3.95
fs       −1.03        1.33            0.318         3.52           3.91
=======  ===========  ==============  ============  =============  ============

The pair's device currents balance at VIN = VREF at every corner, to the
1 mV step of the sweep, in the run ``bash doc/runs/stage_balance.sh`` on the
schematic. The offset without mismatch therefore comes from the readout. The
output mirror copies the load with a ratio that falls from 1.031 to 1.048 at
balance to 1.020 to 1.033 at the top of the input sweep, as the load's
source-gate voltage grows with its current (same run). Dividing by the tail
current takes out the tail's rise with VIN, which the midpoint shift keeps.

The output sweep gives the figures below, from the same runs.

=======  ============  =========  =========
Corner   ratio_bottom  ratio_top  Droop (%)
=======  ============  =========  =========
tt       1.042         0.969      7.00
ss_cold  1.044         0.965      7.60
ff_hot   1.042         0.968      7.11
sf       1.038         0.963      7.16
fs       1.047         0.974      6.96
=======  ============  =========  =========

The output current falls by 7.0 to 7.6 % of its value at 0 V over the output
swing. The whole cell's derivative error takes this as its output
compression.

4.3 Mismatch
------------

The stage bench was run on the extracted netlist at tt over 40 mismatch
samples with
``signoff sim signoff/sigmoid_neuron.toml stage --corner tt --samples 40``
on the design of this commit. Its figures are given in the table below, with
the sample standard deviation as 1σ.

=================  =========  =========  ===================
Figure             Mean       1σ         Range of 40 samples
=================  =========  =========  ===================
offset_mv          −0.90 mV   1.14 mV    −3.51 to 1.85 mV
midpoint_shift_mv  1.36 mV    1.12 mV    −1.21 to 4.05 mV
iout_max_ua        3.97 µA    0.225 µA   3.55 to 4.56 µA
ratio_bottom       1.040      0.026      0.994 to 1.112
droop_pct          7.00 %     0.021 %    6.97 to 7.06 %
=================  =========  =========  ===================

The full output current varies by 5.7 % at 1σ, from the tail mirror and the
output mirror together, and the output ratio by 2.5 % at 1σ, from the output
mirror against its load.

4.4 Rows
--------

The stage's rows of ``signoff/sigmoid_neuron.toml`` are given in the table
below, with the worst figure of the runs of sections 4.2 and 4.3.

=======================  ====================  ===========  ====================
Row                      Figure                Limit        Worst
=======================  ====================  ===========  ====================
stage_offset             offset_mv, mean       −6 to 6 mV   −4.32 to 2.53 mV
                         ± 3σ of 40 samples
stage_systematic_offset  offset_mv at          −2 to 2 mV   −1.11 mV at ff_hot
                         every corner
stage_tail_headroom      tail_v_min at         at least     0.275 V at ss_cold
                         every corner          0.25 V
=======================  ====================  ===========  ====================

The offset limits come from the pair offset budget of the first cut, 2 mV at
1σ. The systematic offset must lie within it at every corner, and the mean
± 3σ of 40 samples within three times it. The matching of the two stages
asks for 0.63 mV at 1σ a pair (awagm architecture, section 3.3), which this
stage does not meet. The pair's area is left to the matching study.

The tail headroom limit is the tail's saturation voltage at ss_cold plus
50 mV. The tail node is lowest at VIN = VREF − 0.2 V, and there at ss_cold
the tail finger's 2/(gm/ID) is 199 mV and the kit's vdsat 153 mV (Stage first
cut, section 3.1). The limit takes the larger, 199 mV, adds 50 mV and rounds
up to 0.25 V.

4.5 Planted fault
-----------------

The patch ``tests/faults/missized_reference.patch`` cuts the reference
fingers from 5 µm to 4 µm and states their ratio of 0.8, so that the design
reader takes it. Its two [[fault]] entries rebuild the design with
``make design`` and must fail stage_offset and stage_systematic_offset. In
the faults check of ``signoff run signoff/sigmoid_neuron.toml`` on the design
of this commit, the offset without mismatch was −9.73 to −11.21 mV over the
five corners, and the mean ± 3σ of 40 samples −14.15 to −7.05 mV. Both rows
fail.

5. Corner crossings
===================

The stage bench was run once outside CI at the crossings of process and
temperature that the corners allow, with ``--at temp=85`` on ss_cold and
``--at temp=-40`` on ff_hot, on the design of this commit. The stage has no
passive device, so no crossing of resistors or capacitors against
transistors applies. The results are given in the table below, and neither
case fails a row.

============  ===========  ==============  ============  =============  =========
Crossing      Offset (mV)  Midpoint shift  Tail min (V)  Tail drop (%)  Droop (%)
                           (mV)
============  ===========  ==============  ============  =============  =========
ss at 85 °C   −0.93        1.62            0.364         3.39           6.96
ff at −40 °C  −0.84        1.09            0.313         3.33           7.23
============  ===========  ==============  ============  =============  =========
