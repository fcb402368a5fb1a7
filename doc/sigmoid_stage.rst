=============
sigmoid_stage
=============

1. Description
==============

The cell is one differential stage of the sigmoid neuron. A weak-inversion
nfet_01v8_lvt pair compares VIN with VREF on a tail current mirrored four
times from the current fed into IBIAS. Each pair device has a diode-connected
pfet_01v8_lvt load, and a mirror copies the current of the input branch to
VOUT, so that the output current is logistic in VIN − VREF. The sizes are the
first cut of Stage first cut, held in ``design/sigmoid_neuron.toml``. The
output load, the ratioed pair of stage 2 and R_AB belong to the whole cell.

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

The stage bench holds VOUT at 0.5 V, feeds 1 µA into IBIAS and sweeps VIN
from VREF − 0.2 V to VREF + 0.2 V in 1 mV steps. Its offset is the input,
relative to VREF, at which the output current is the mean of its two end
values. tail_v_min is the lowest tail node voltage over the sweep, and
tail_drop_pct the spread of the tail current over the sweep in percent of
its largest value.

The figures below are from the extracted netlist at each corner, made by
``signoff sim signoff/sigmoid_neuron.toml stage --corner CORNER --samples 0``
on the design of this commit.

=======  ===========  ============  ==============  ============
Corner   Offset (mV)  Tail min (V)  Tail drop (%)   Iout max (µA)
=======  ===========  ============  ==============  ============
tt       1.35         0.343         3.36            3.93
ss_cold  1.93         0.275         4.61            3.77
ff_hot   0.80         0.402         2.55            4.03
sf       1.35         0.367         3.23            3.95
fs       1.33         0.318         3.52            3.91
=======  ===========  ============  ==============  ============

The offset without mismatch comes from the tail current, which rises with
VIN as the tail node follows the higher input. Over 40 mismatch samples at
tt the offset has a 1σ of 1.12 mV, which the stage_offset row holds within
the pair offset budget of 2 mV.

5. Corner crossings
===================

The stage bench was run once outside CI at the crossings of process and
temperature that the corners allow, with ``--at temp=85`` on ss_cold and
``--at temp=-40`` on ff_hot. The stage has no passive device, so no crossing
of resistors or capacitors against transistors applies. The results are
given in the table below, and neither case fails.

===============  ===========  ============  ==============  ============
Crossing         Offset (mV)  Tail min (V)  Tail drop (%)   Iout max (µA)
===============  ===========  ============  ==============  ============
ss at 85 °C      1.62         0.364         3.39            3.90
ff at −40 °C     1.09         0.313         3.33            3.94
===============  ===========  ============  ==============  ============
