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
that ``awagm size`` writes into ``build/design/sigmoid_neuron.json``. Since
commit 40888ba the bias device and tails are 1.00/4 µm fingers at gm/ID 10,
and the loads and the output mirror four 1.73/4 µm fingers each (Matching
of the two stages, section 6). Sections 3 to 5 give the figures of the
first cut of Stage first cut with the bias device and tails at 0.84/4 µm
and the loads at 1.73/2 µm, each from the commit it names, and section 6
those of the present sizes. The output loads, the ratioed pairs and R_AB
belong to the whole cell.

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

The sign-off figures of the layout are given in the table below, with the
bias device and tails at 0.84/4 µm (commit a6fc343, ``signoff run
signoff/sigmoid_neuron.toml``).

=================  ===============================================
Check              Result
=================  ===============================================
DRC                no violation, KLayout deck and Magic
LVS                43 devices and 6 ports match
Extraction         131.9 fF of wiring capacitance
Area               1146.4 µm²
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

The figures below are from the extracted netlist at each corner, from the
stage bench of the run of section 3.

=======  ===========  ==============  ============  =============  ============
Corner   Offset (mV)  Midpoint shift  Tail min (V)  Tail drop (%)  Iout max
                      (mV)                                         (µA)
=======  ===========  ==============  ============  =============  ============
tt       −0.87        −0.10           0.341         1.20           4.04
ss_cold  −0.72        0.16            0.272         1.60           4.00
ff_hot   −1.08        −0.36           0.401         0.99           4.08
sf       −0.79        −0.08           0.366         1.09           4.03
fs       −0.98        −0.13           0.316         1.35           4.05
=======  ===========  ==============  ============  =============  ============

With the first cut's 0.42/2 µm tails the tail current rose by 2.6 to
4.6 % over the input sweep, and the midpoint shift was 0.80 to 1.93 mV
(commit 1f6539a, ``signoff sim signoff/sigmoid_neuron.toml stage --corner
CORNER --samples 0``).
The longer tails hold it within 1.6 %, and the midpoint shift within
0.36 mV. The pair's device currents balanced at VIN = VREF at every corner,
to the 1 mV step of the sweep, in the run ``bash doc/runs/stage_balance.sh``
on the schematic at commit 1f6539a, so the offset without mismatch comes
from the readout. The output mirror copied the load with a ratio that fell
from 1.031 to 1.048 at balance to 1.020 to 1.033 at the top of the input
sweep, as the load's source-gate voltage grows with its current (same
run). Dividing by the tail current takes out the tail's rise with VIN,
which the midpoint shift keeps.

The output sweep gives the figures below, from the same runs.

=======  ============  =========  =========
Corner   ratio_bottom  ratio_top  Droop (%)
=======  ============  =========  =========
tt       1.041         0.968      6.99
ss_cold  1.043         0.965      7.51
ff_hot   1.042         0.968      7.12
sf       1.037         0.963      7.14
fs       1.046         0.973      6.97
=======  ============  =========  =========

The output current falls by 7.0 to 7.5 % of its value at 0 V over the output
swing. The whole cell's derivative error takes this as its output
compression.

4.3 Mismatch
------------

The stage bench of the run of section 3 ran on the extracted netlist at tt
over 40 mismatch samples. Its figures are given in the table below, with
the sample standard deviation as 1σ.

=================  =========  =========  ===================
Figure             Mean       1σ         Range of 40 samples
=================  =========  =========  ===================
offset_mv          −0.75 mV   1.17 mV    −2.73 to 1.23 mV
midpoint_shift_mv  0.01 mV    1.16 mV    −1.95 to 1.99 mV
iout_max_ua        4.06 µA    0.151 µA   3.73 to 4.31 µA
ratio_bottom       1.041      0.030      0.961 to 1.103
droop_pct          6.99 %     0.014 %    6.97 to 7.03 %
=================  =========  =========  ===================

The full output current varies by 3.7 % at 1σ, from the tail mirror and the
output mirror together, against 5.7 % with the first cut's tails (commit
1f6539a, ``signoff sim signoff/sigmoid_neuron.toml stage --corner tt
--samples 40``), and the output ratio by 2.9 % at 1σ, from the output
mirror against its load.

4.4 Rows
--------

The stage's rows of ``signoff/sigmoid_neuron.toml`` are given in the table
below, with the worst figure of the runs of sections 4.2 and 4.3.

=======================  ====================  ===========  ====================
Row                      Figure                Limit        Worst
=======================  ====================  ===========  ====================
stage_offset             offset_mv, mean       −6 to 6 mV   −4.26 to 2.75 mV
                         ± 3σ of 40 samples
stage_systematic_offset  offset_mv at          −2 to 2 mV   −1.08 mV at ff_hot
                         every corner
stage_tail_headroom      tail_v_min at         at least     0.272 V at ss_cold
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
up to 0.25 V. For the 0.84/4 µm tails ``awagm size`` gives 193.8 mV there
(commit a6fc343), so the limit still covers them.

4.5 Planted fault
-----------------

The patch ``tests/faults/missized_reference.patch`` cuts the reference
fingers from 5 µm to 4 µm and states their ratio of 0.8, so that the design
reader takes it. Its two [[fault]] entries rebuild the design with
``make design`` and must fail stage_offset and stage_systematic_offset. In
the faults check of the run of section 3, the offset without mismatch was
−9.75 to −11.20 mV over the five corners, and the mean ± 3σ of 40 samples
−14.08 to −6.87 mV. Both rows fail.

5. Corner crossings
===================

The stage bench was run once outside CI at the crossings of process and
temperature that the corners allow (commit a6fc343, ``signoff sim
signoff/sigmoid_neuron.toml stage --samples 0`` with ``--corner ss_cold
--at temp=85`` and with ``--corner ff_hot --at temp=-40``). The stage has
no passive device, so no crossing of resistors or capacitors against
transistors applies. The results are given in the table below, and neither
case fails a row.

============  ===========  ==============  ============  =============  =========
Crossing      Offset (mV)  Midpoint shift  Tail min (V)  Tail drop (%)  Droop (%)
                           (mV)
============  ===========  ==============  ============  =============  =========
ss at 85 °C   −0.89        −0.02           0.361         1.24           6.96
ff at −40 °C  −0.81        −0.11           0.312         1.26           7.20
============  ===========  ==============  ============  =============  =========

6. Figures of the present sizes
===============================

The sign-off run of commit d76a870 (``signoff run
signoff/sigmoid_neuron.toml``) gives the stage of the present sizes the
figures below. DRC passes, LVS matches 49 devices and 6 ports, the
extraction holds 144.8 fF of wiring capacitance, and the area stays
1146.4 µm², as the longer loads fit the PMOS row. The stage bench ran on
the extracted netlist at each corner.

=======  ===========  ==============  ============  =============  =========
Corner   Offset (mV)  Midpoint shift  Tail min (V)  Tail drop (%)  Droop (%)
                      (mV)
=======  ===========  ==============  ============  =============  =========
tt       −0.43        0.27            0.341         1.09           3.80
ss_cold  −0.36        0.42            0.272         1.42           3.99
ff_hot   −0.53        0.14            0.401         0.92           4.00
sf       −0.38        0.26            0.366         1.00           3.83
fs       −0.49        0.28            0.316         1.22           3.87
=======  ===========  ==============  ============  =============  =========

The output current falls by 3.8 to 4.0 % over the output swing, about half
of the first cut's 7.0 to 7.5 %. The longer mirror has the lower output
conductance, which would give that, but no run separated it. Over 40 mismatch samples at tt the offset has a mean of
−0.42 mV and a σ of 0.90 mV, so the mean ± 3σ spans −3.11 to 2.27 mV, and
the full output current has a σ of 2.4 % of its mean of 3.99 µA. All three
rows of section 4.4 hold, stage_systematic_offset with −0.53 mV at ff_hot
and stage_tail_headroom with 0.272 V at ss_cold.

The stage bench was also run once at the two crossings of section 5 (commit
d76a870, the commands of section 5). At ss and 85 °C it gives an offset of
−0.43 mV, a tail minimum of 0.361 V and a droop of 3.87 %, and at ff and
−40 °C −0.40 mV, 0.312 V and 3.83 %. Neither fails a row.

