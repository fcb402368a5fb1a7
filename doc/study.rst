==========================
Pair and R_AB study
==========================

1. Description
==============

The study chooses the pair flavour and VREF1, the devices of R_AB and their
well, and records the SNR and swing of the resulting cell against their
budgets. Each option is judged by the dc bench of the whole cell on its
schematic at every corner, with the derivative error as the objective. The
sizing figures come from ``awagm size``, which evaluates the cell's own
equations from the gm/ID tables and writes
``build/design/sigmoid_neuron.json``. The study is not finished, and
section 6 lists what is still open.

2. Pair flavour and VREF1
=========================

The pair is nfet_01v8_lvt at VREF1 = VREF2 = 0.80 V, as chosen for the
stage's tail headroom at ss_cold (Stage first cut, section 2.2). An
nfet_01v8 pair at the same reference leaves the tail mirror in triode at
ss_cold. ``awagm size`` checks every device for VDS of at least
VDSsat + 50 mV, with VDSsat taken as 2/(gm/ID), at both ends of the V_B
swing of ±2.2·n·UT and at its centre, at every corner. The least margin is
that of stage 2's tail at ss_cold at the low end of the swing, V_B =
0.729 V, where its VDS of 259.4 mV exceeds the 237.2 mV it needs by 22.2 mV.

3. R_AB
=======

3.1 Options
-----------

Four options were tried, each with an nfet_01v8_lvt of W/L 1/4 beside four
pfet_01v8_lvt fingers of W/L 1/4. They differ in VREF1 and in the well of
the PMOS, either the common well on VDD or a well of its own on node A,
which is VREF1. The overdrives and R_AB at the lowest gain setting, from the
tables, are given in the table below. They were made by
``build/venv/bin/python doc/runs/rab_overdrive.py``.

=============  ========  ============  ============  ==============
Option         Corner    NMOS Vov      PMOS Vov      R_AB (kΩ)
                         (mV)          (mV)
=============  ========  ============  ============  ==============
VREF 0.8, VDD  tt        411           147           30.7
VREF 0.8, VDD  ss_cold   339           −68           34.2
VREF 0.8, VDD  sf        441           −12           35.2
VREF 0.9, VDD  ss_cold   225           51            42.2
VREF 0.8, A    tt        411           393           23.7
VREF 0.8, A    ss_cold   339           167           26.3
VREF 0.8, A    ff_hot    476           600           22.0
VREF 0.9, A    ss_cold   225           267           27.9
=============  ========  ============  ============  ==============

With the common well at VREF 0.8 V the PMOS of R_AB is off at ss_cold and
sf even at the lowest gain, which is the case of finding R3, and ``awagm
size`` stops on it. A well on node A removes the PMOS's body effect and
keeps it on at every corner.

3.2 Derivative error of the whole cell
--------------------------------------

Each option was run on the dc bench at every corner, with a ladder of 14
settings in 30 mV steps of both gates, by ``bash doc/runs/rab_study.sh``.
The figures are given in the table below. The derivative and sigmoid
errors are the largest over the lowest, nominal and highest settings, and
the highest setting is the last ladder step that holds both rows.

=============  ========  =========  ==========  =======  =======
Option         Corner    Sigmoid    Derivative  Gain     Highest
                         error (%)  error (%)   ratio    step
=============  ========  =========  ==========  =======  =======
VREF 0.8, VDD  tt        1.21       7.39        2.16     6
VREF 0.8, VDD  ss_cold   1.61       12.98       1.11     1
VREF 0.8, VDD  ff_hot    1.83       8.10        4.26     11
VREF 0.8, VDD  sf        1.25       7.50        1.45     4
VREF 0.8, VDD  fs        1.53       7.85        4.00     9
VREF 0.9, VDD  tt        0.47       8.53        1.00     0
VREF 0.9, VDD  ss_cold   2.31       7.97        1.00     0
VREF 0.9, VDD  ff_hot    0.19       8.62        1.00     0
VREF 0.9, VDD  sf        1.59       7.37        2.22     5
VREF 0.9, VDD  fs        0.29       8.60        1.00     0
VREF 0.8, A    tt        2.30       7.91        6.96     12
VREF 0.8, A    ss_cold   1.57       7.84        2.56     6
VREF 0.8, A    ff_hot    1.09       7.59        5.39     14
VREF 0.8, A    sf        1.88       7.64        3.31     9
VREF 0.8, A    fs        1.42       7.35        5.19     12
VREF 0.9, A    tt        0.14       8.12        1.00     0
VREF 0.9, A    ss_cold   0.62       6138.5      1.00     0
VREF 0.9, A    ff_hot    0.07       8.10        1.00     0
VREF 0.9, A    sf        0.26       8.18        1.00     0
VREF 0.9, A    fs        0.36       7.98        1.91     6
=============  ========  =========  ==========  =======  =======

The option at VREF 0.8 V with the PMOS in a well on node A holds the
derivative error within 8 % at every corner, with 7.35 to 7.91 %, and
reaches a gain ratio of 4 or more at tt, ff_hot and fs. It is the choice,
and ``design/sigmoid_neuron.toml`` holds it. At VREF 0.9 V the lowest
setting already misses the derivative row at most corners, and at ss_cold
with the well on A the fit of one setting fails outright.

3.3 Gain ladder
---------------

With both gates moving 30 mV a step, the PMOS of R_AB runs out of overdrive
at ss_cold and sf after 5 to 7 steps, and the derivative row ends the
ladder there, at a gain ratio of 2.56 and 3.31. The NMOS runs out first at
ff_hot and fs. Three ladders were compared, from the tables by
``build/venv/bin/python doc/runs/ladder_study.py`` and on the dc bench of
the whole cell by ``signoff sim signoff/sigmoid_neuron.toml dc --schematic
--samples 0`` on a copy of the project whose design file held each ladder.
The equal ladder is the chosen option of section 3.2. The second moves VN by
32 mV and VP by 20 mV a step, near the ratio of the two overdrives at
ss_cold, for 16 steps. The third, the bent ladder, takes 11 such steps and
then 5 steps of 40 mV on VP alone. The gain ratio and the highest step of
each are given in the table below.

============  =============  ==============  =============
Corner        Equal, 30 mV   32 and 20 mV    Bent
============  =============  ==============  =============
tt            6.96 (12)      4.81 (12)       6.12 (14)
ss_cold       2.56 (6)       4.02 (8)        4.02 (8)
ff_hot        5.39 (14)      3.25 (13)       4.11 (16)
sf            3.31 (9)       4.77 (11)       4.77 (11)
fs            5.19 (12)      3.16 (11)       6.33 (16)
============  =============  ==============  =============

The bent ladder reaches a gain ratio of 4 at every corner, while the
derivative error stays at or below 7.84 %. It is the choice, and
``design/sigmoid_neuron.toml`` holds it. Its margin at ss_cold is small,
4.02 against 4.

3.4 Flatness
------------

``awagm size`` gives the incremental R_AB of the chosen option at the lowest
setting over V_B = VREF1 ± 2.2·n·UT. It falls by 3.3 % (fs), 3.5 % (tt and
sf), 4.4 % (ss_cold) and 5.3 % (ff_hot) from its value at IIN = 0, and rises
by at most 0.15 %. The plan's budget is ±2 %, so the flatness is over budget,
although the derivative row holds at the lowest setting. Eq. 8, with β taken
from each device's conductance over its overdrive, lies within 7 % of the
tables' R_AB at every corner.

4. SNR
======

``awagm size`` predicts the noise of VOUT1 − VOUT2 from 1 kHz to 1 MHz at
the input of the derivative peak, at the lowest setting, from each
transistor's thermal and flicker densities in the tables. The prediction at
each corner is given in the table below.

========  =========  ===========  ==========  ========  =====================
Corner    Swing (V)  Peak of D    Noise       SNR (dB)  Largest group
                     (mV)         (mV rms)
========  =========  ===========  ==========  ========  =====================
tt        0.970      50.3         0.557       39.12     tails, 0.420 mV rms
ss_cold   1.080      56.0         0.629       38.99     tails, 0.493 mV rms
ff_hot    0.848      44.0         0.483       39.20     tails, 0.353 mV rms
sf        0.970      50.3         0.562       39.03     tails, 0.421 mV rms
fs        0.971      50.4         0.551       39.23     tails, 0.418 mV rms
========  =========  ===========  ==========  ========  =====================

At tt the first cut's noise bench gave 0.552 mV rms and 38.56 dB at the
lowest setting, against a prediction of 0.557 mV and 39.12 dB for that cut
(tests/test_noise.py). The tails give more than half of the noise power,
because the output mirror copies the input branch alone and so passes
about half of each tail's noise. The SNR misses 40 dB by 0.8 to 1.0 dB at
every corner. The flicker exponents of the kit's models, 0.84 for
nfet_01v8, 1.2 for nfet_01v8_lvt and 0.88 for pfet_01v8_lvt, are used in
place of 1.

One attempt at the SNR was tried on the whole cell. The bias device and
the tail fingers went from 0.42/2 µm to 0.84/4 µm, four times the area at
the same W/L, which ``awagm size`` predicts at 40.81 to 41.34 dB. ``signoff
run signoff/sigmoid_neuron.toml`` on the schematic then gave the figures in
the table below, and the stage's own rows still held on its extracted
layout, with the tail node at 0.272 V at ss_cold.

========  ==========  ==========  =======  =======
Corner    SNR (dB)    Derivative  Gain     Highest
                      error (%)   ratio    step
========  ==========  ==========  =======  =======
tt        40.53       7.76        5.30     11
ss_cold   40.85       8.58        1.00     0
ff_hot    40.39       7.62        5.49     14
sf        40.44       7.81        3.40     9
fs        40.72       7.70        5.33     12
========  ==========  ==========  =======  =======

The SNR row holds at every corner, but the derivative error at ss_cold rises
to 8.58 % at the lowest setting and no ladder step holds there, so the
attempt trades one row for another. It is not kept. At ss_cold the longer
tail holds its current within 1.6 % over the stage's input sweep, against
4.6 % before (Sigmoid stage, section 4.2), which suggests that the tail's
rise with the input offset part of the output mirror's droop.

5. Swing against the resistor corner
=====================================

``awagm size`` measures the 79.3 µm res_xhigh_po_0p69 load at each corner
with its own ngspice run. It is 250.2 kΩ at tt, sf and fs, 287.7 kΩ at
ss_cold with high resistors and 212.6 kΩ at ff_hot with low ones, 1.15 and
0.85 times the tt value. The swing follows, at 1.08 V at ss_cold and 0.85 V
at ff_hot, so the top of the swing stays 0.72 V below VDD at ss_cold.

6. Open items
=============

The gain_ratio row holds at every corner on the schematic with the bent
ladder of section 3.3, with 4.02 at ss_cold the least. The SNR row is short
by about 1 dB at every corner, and its one attempt of section 4 costs the
derivative row at ss_cold. The flatness of R_AB is over its
budget. The netlist is still written from the design file's hand sizes,
not from the sizing, and the sizing does not yet write the gain ladder from
the corners' threshold spread.
