==========================
Pair and R_AB study
==========================

1. Description
==============

The sigmoid neuron is sized by ``awagm size`` from the targets of
``design/sigmoid_neuron.toml``. Its pair is nfet_01v8_lvt at VREF1 = VREF2 =
0.80 V, and stage 2's input takes fewer fingers than its reference, so that
the step d is the log of their ratio. R_AB is a 1.06/4 µm nfet_01v8_lvt
beside four 0.92/4 µm pfet_01v8_lvt fingers in a well on node A. The bias
device and the tails are 0.84/4 µm nfet_01v8, and each output drives a
res_xhigh_po_0p69 load to VSS. Section 2 gives the sizes.

On the schematic the cell meets the sigmoid error, derivative error, gain
ratio, SNR, midpoint, midpoint offset and supply current rows at every
corner (Benches of the neuron, section 5). Its least margins are those of
the derivative error at ss_cold and of the SNR at ff_hot at the highest
gain setting. The two mismatch rows miss by far, and the matching of the
two stages is open. R_AB's flatness at the lowest gain is over its budget,
and the whole cell has no layout yet. Section 8 lists the open items.

The sections that follow record how the study arrived at this design. Each
option was judged by the dc and noise benches of the whole cell on its
schematic at every corner, with the derivative error as the objective. Each
figure names the commit and the command of the run that made it. The
design file has kept its sizes since commit a6fc343. Later commits built
the tables in ngspice's HSPICE compatibility mode, which moved the
ladder's VP by up to 2 mV (commit 7d8440e), and gave the schematic's
fingers their junctions (commit 816c047).

2. Sizing from targets
======================

2.1 Transistors
---------------

The design file gives each device its flavour, finger width and length.
The bias diode, the load diode and the input device also give a gm/ID,
which the sizing meets at tt with the pair balanced. The bias device
carries IBIAS, and the load and input devices half the tail current. The
sizing finds the gate voltage at that gm/ID from the tables, with VDS = VGS
for a diode and, for the input device, its source on the tail node and its
drain a load diode below VDD. The width follows from the current density
there, and the fingers are that width over the finger width, rounded. The
tail repeats the bias finger tail_units times, and each matched device
repeats its leader's width, or the ratio that it states. The results of
``awagm size`` at commit a6fc343 are given in the table below.

==========  ==============  ==========  ======  ===========  =======  =======
Device      Flavour         W/L (µm)    gm/ID   VGS at tt    Width    Fingers
                            a finger    (1/V)   (V)          (µm)
==========  ==============  ==========  ======  ===========  =======  =======
bias        nfet_01v8       0.84/4      9.3     0.759        0.839    1
tail        nfet_01v8       0.84/4      copy                          4
input       nfet_01v8_lvt   5/1         26.3    0.447        81.5     16
reference   nfet_01v8_lvt   5/1         copy                          16
load        pfet_01v8_lvt   1.73/2      8.0     0.651        3.38     2
load_ref    pfet_01v8_lvt   1.73/2      copy                          2
mirror      pfet_01v8_lvt   1.73/2      copy                          2
==========  ==============  ==========  ======  ===========  =======  =======

The pair works in weak inversion, where gm/ID flattens toward its limit,
so its target is given to a tenth. A target of 26.0 gives 14 fingers
instead of 16 (commit a6fc343 with that target in the design file,
``awagm size``). The tables describe a finger 1 µm wide, and the kit's
width binning moves the current per µm of other widths (gm/ID tables,
section 8), so the predicted operating points of the 0.84, 5 and 1.73 µm
fingers carry that error. A direct ngspice run of one 1 µm finger at the
bias device's current density holds the target gm/ID within 3 % (commit
a6fc343, ``build/venv/bin/python -m pytest -q tests/test_targets.py -k
bias_gm_id``).

2.2 Step, load and transition
-----------------------------

The figures of this section come from the run of section 2.1. Stage 2's
input device takes round(16·e^−d) fingers for the target step d = 0.20,
which gives 13 fingers and d = ln(16/13) = 0.208. The load resistor's
length turns the full output current at tt into the target swing of
0.97 V. The sizing measures res_xhigh_po_0p69 at 20 and 200 µm with
ngspice, draws the line through both, and finds 78.2 µm, 246.7 kΩ at
3.93 µA of full output current.

The lowest gain's transition must fit the input range. Its 10–90 % width in
IIN is 2·ln 9·n·UT over R_AB, and the sizing stops when it exceeds 0.9 of
the 10 µA range at any corner. The widest is 8.68 µA at ff_hot, where R_AB
is lowest. On the bench the width ran about 6 % above this estimate
(section 4.3).

3. Pair flavour and VREF1
=========================

The pair is nfet_01v8_lvt at VREF1 = VREF2 = 0.80 V, as chosen for the
stage's tail headroom at ss_cold (Stage first cut, section 2.2). An
nfet_01v8 pair at the same reference leaves the tail mirror in triode at
ss_cold. ``awagm size`` checks every device for VDS of at least
VDSsat + 50 mV, with VDSsat taken as 2/(gm/ID), at both ends of the V_B
swing of ±2.2·n·UT and at its centre, at every corner. The least margin is
that of stage 2's tail at ss_cold at the low end of the swing, V_B =
0.729 V, where its VDS of 258.8 mV exceeds the 243.8 mV it needs by 15.0 mV
(commit a6fc343, ``awagm size``).

A reference of 0.85 V gives the tail 50 mV more headroom, which a tail of
lower gm/ID could spend on less noise. It was tried with 0.63/4 µm tails,
as attempt 3 of section 5, and the derivative error at the lowest gain rose
to 8.02 % at tt and 9.04 % at ss_cold. R_AB's NMOS loses 50 mV of overdrive
there, as at 0.90 V in section 4.1. VREF1 stays at 0.80 V.

4. R_AB
=======

4.1 Options
-----------

Four options were tried at commit 0525b5e, with the first cut's tails,
each with an nfet_01v8_lvt of W/L 1/4 beside four pfet_01v8_lvt fingers of
W/L 1/4. They differ in VREF1 and in the well of the PMOS, either the
common well on VDD or a well of its own on node A, which is VREF1. The
overdrives and R_AB at the lowest gain setting, from the tables, are given
in the table below (commit 0525b5e, ``build/venv/bin/python
doc/runs/rab_overdrive.py``).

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

4.2 Well and reference
----------------------

Each option was run on the dc bench at every corner, with a ladder of 14
settings in 30 mV steps of both gates (commit 0525b5e, ``bash
doc/runs/rab_study.sh``). The figures are given in the table below. The
derivative and sigmoid errors are the largest over the lowest, nominal and
highest settings, and the highest setting is the last ladder step that
holds both rows.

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
and the PMOS has kept its well on node A since. At VREF 0.9 V the lowest
setting already misses the derivative row at most corners, and at ss_cold
with the well on A the fit of one setting fails outright.

4.3 Balance of the two devices
------------------------------

Fitting each output alone shows where the derivative error comes from.
Each corner's ``dc_lowest.txt`` from the run of section 7 was fitted by
``build/venv/bin/python doc/runs/stage_fits.py``. Two logistics equal but
for their midpoints, measured the way the bench measures D, leave 3.8 to
3.9 %, the error of the step itself. The rest comes from a difference in
slope. Stage 2's fitted A lies 0.7 to 0.8 % below stage 1's at the lowest
setting at every corner. Its input device carries 16/13 times the
reference's current density at its midpoint, so its gm/ID is lower there.
Stage 2's fitted midpoint also lies 0.26 to 0.41 µA of IIN above stage
1's, 7 to 9 mV of V_B at the tables' R_AB, and R_AB's slope with V_B adds
to the difference as the overdrives shrink up the ladder.

The script ``doc/runs/balance_at_commit.sh`` of commit 20e445c re-runs an
earlier commit. It unpacks the commit into a copy, builds that commit's
own tables, sizes each option there and runs the dc bench on the
schematic at every corner. With three 1 µm PMOS fingers beside a 1 µm
NMOS, the R_AB of commit 4a8e24a, stage 2's A lay 2.1 % above stage 1's at
ss_cold on the eighth step of the sized ladder (``bash
doc/runs/balance_at_commit.sh 4a8e24a as_is``).

The balance of R_AB's two devices sets that slope. With β of each device
in triode, the conductance moves as (βP − βN) times V_B − V_A, so more
PMOS width turns the slope down. The options below keep the tails of
section 5 and the pair of section 2, and each is sized by ``awagm size``
with its own ladder (commit a6fc343, ``bash doc/runs/balance_study.sh``).
The table gives the derivative error at the lowest setting and the gain
ratio at ss_cold and sf, where the ladder ends first, and the worst
derivative error over the five corners.

===================  ==========  ==========  =======  =======  ==============
R_AB, W/L (µm)       Lowest,     Worst       Gain     Gain     Flatness at
NMOS and PMOS        ss_cold     derivative  ratio,   ratio,   the lowest
                     (%)         error (%)   ss_cold  sf       gain (%)
===================  ==========  ==========  =======  =======  ==============
1/4, 4 × 1/4         8.58        8.58        1.00     4.38     −5.3 to +0.2
1/4, 3 × 1/4         7.57        7.68        4.05     3.79     −7.6 to +4.9
0.90/4, 3 × 1/4      8.13        8.13        4.33     4.33     −6.5 to +3.1
0.86/4, 3 × 1/4      8.37        8.37        1.00     4.32     −6.0 to +2.3
0.80/4, 3 × 1/4      8.74        8.74        1.00     4.32     −5.2 to +1.1
0.97/4, 4 × 0.84/4   8.01        8.01        4.39     4.35     −6.1 to +2.4
1.06/4, 4 × 0.92/4   7.79        7.79        4.41     4.37     −6.0 to +2.4
1/4, 3 × 1/4, split  3.75        7.25        2.87     3.15     −7.6 to +4.9
===================  ==========  ==========  =======  =======  ==============

The sizing refused two further options, a 1.15/4 µm and a 1.30/4 µm NMOS
beside four 1/4 µm PMOS fingers, whose lowest gain's transition at ff_hot
would span 9.42 and 10.07 µA. The worst derivative error is the largest
over the lowest, nominal and highest settings and the five corners. A gain
ratio of 1.00 means that no ladder step holds the rows at that corner.
The flatness is the tables' least and greatest incremental R_AB over the
corners, against its value at IIN = 0. It does not rank the options as
the bench does, since the bench's error follows the slope where the two
stages switch more than the extremes at the window's edges.

The option of a 1.06 µm NMOS finger beside four 0.92 µm PMOS fingers meets
both rows at every corner, and it is the choice. A 1.15 µm NMOS beside
four 1 µm fingers, of the same balance, was run on a copy of commit
4a8e24a, before the sizing had its transition check, and so was a 1.30 µm
NMOS beside four 1 µm fingers (``bash doc/runs/balance_at_commit.sh
4a8e24a n115_p4 n130_p4``, section 4.3). Their figures
are given in the table below.

===================  ==========  =======  =======  ==============
R_AB, W/L (µm)       Lowest,     Gain     Gain     R_AB, lowest,
NMOS and PMOS        ss_cold     ratio,   ratio,   ff_hot (kΩ)
                     (%)         ss_cold  sf
===================  ==========  =======  =======  ==============
1.15/4, 4 × 1/4      7.53        4.42     4.40     20.5
1.30/4, 4 × 1/4      6.57        3.50     3.85     19.2
===================  ==========  =======  =======  ==============

Both widened the lowest gain's transition at ff_hot past the input sweep,
and the fit of that setting failed there. For the 1.15 µm NMOS its 10–90 %
points lay at −5.06 and 4.89 µA, and the sizing now stops both options.
Narrower PMOS fingers keep the balance with less conductance. The 1.06 µm
NMOS beside four 0.92 µm fingers gives 22.2 kΩ at the lowest gain at ff_hot
(commit a6fc343, ``awagm size``), and its transition fits the input range
(section 2.2). The 0.92 µm fingers' width binning differs from the tables'
1 µm finger, and the tables' R_AB still lies within 2 % of a direct ngspice
run at tt (commit a6fc343, ``build/venv/bin/python -m pytest -q
tests/test_neuron_equations.py -k table_resistance``).

The last option also splits the step between the stages. Stage 1's input
and stage 2's reference take 18 fingers, against 16 for stage 1's
reference and stage 2's input, so that both pairs carry the same density
difference and d = 2·ln(18/16) = 0.236. Stage 2's fitted A then lies 0.42 %
above stage 1's at the lowest setting at ss_cold, and the derivative error
there falls to the table's figure (``bash doc/runs/balance_at_commit.sh
a6fc343 n100_p3_split``, section 4.3). Up the ladder
R_AB's slope is no longer offset by the pair's, and the derivative row ends
the ladder at ss_cold after 6 steps. It is not kept. A split between the
two would balance the rows better, and it is left to the matching of the
stages.

4.4 Gain ladder
---------------

``awagm size`` chooses the ladder's path for balance of R_AB's two
devices. The NMOS's conductance falls and the PMOS's rises as V_B rises,
so the incremental R_AB tilts over the transition unless the two slopes
cancel. The sizing measures the tilt as the incremental R_AB of the tables'
triode grid at VREF1 + 2.2·n·UT less that at VREF1 − 2.2·n·UT, in percent
of its value at VREF1. From the lowest setting each step tries seven
directions on a 5 mV grid of VN and VP, from VN falling alone to VP rising
alone in steps of 15°. Each direction goes as far as raises no limiting
corner's R_AB by more than the step's rise, and the step takes the
direction whose worst tilt over the limiting corners is least. The
limiting corners are those whose R_AB is below twice the gain_ratio limit
times their lowest value, or the corner of least R_AB once none is. The
ladder ends when every corner's R_AB is four times the limit above its
lowest, and the rise is the least, to 0.008, that gets there within 24
settings. The nominal setting is one step from the lowest to 1.30 times
the lowest R_AB at tt, in the direction least tilted at ss_cold.

At commit 9e185bd (``make design``) the rise is 1.242. VN falls alone to
1.500 V in five steps, VN and VP then move together to VN = 1.380 V and
VP = 0.210 V, VP rises alone to 0.415 V, and the last five steps take both
to VN = 1.300 V and VP = 0.545 V. The nominal setting is VN = 1.645 V with
VP = 0, where VN falling alone is least tilted at ss_cold. The table below
gives each corner's highest step on the dc bench of the same commit, the
ratio of R_AB there from the tables and the bench's gain ratio.

========  ============  ===================  ===============
Corner    Highest step  R_AB ratio, tables   Gain ratio,
                                             bench
========  ============  ===================  ===============
tt        16            8.33                 7.59
ss_cold   10            8.78                 7.97
ff_hot    23            14.54                12.23
sf        12            5.72                 5.30
fs        19            9.97                 9.20
========  ============  ===================  ===============

The tables' ratio runs 8 to 19 % above the bench's gain ratio on this
path. Every corner's range ends inside the ladder, ff_hot's one step
before its end. The sizing runs the dc bench itself at every corner and
fails when a corner's range reaches the last step.

Before commit 9e185bd the sizing wrote the ladder from the corners'
thresholds. From the
lowest setting it moves VN down and VP up in proportion to the least NMOS
and the least PMOS overdrive among the corners that have not yet reached
their target, so that the threshold spread of the corners sets the path.
Each step goes as far as it can while no such corner's R_AB rises by more
than a given factor and every one of them keeps both devices on. A corner
has reached its target once its R_AB is the gain_ratio limit times a margin
above its lowest value. The sizing takes the least factor, in steps of
0.01, for which every corner reaches its target within 16 settings, and
rounds the gates to 1 mV. With a margin of 1.15 the factor is 1.21, and the
ladder ends at VN = 1.405 V and VP = 0.416 V (commit a6fc343, ``awagm
size``). The ratio of R_AB at each corner's last step that holds both rows
on the bench is given in the table below, from the tables of the same run
and from the dc bench of the run of section 7.

========  ==========  ===================  ===============
Corner    Last step   R_AB ratio, tables   Gain ratio,
                                           bench
========  ==========  ===================  ===============
tt        13          5.85                 5.41
ss_cold   8           4.64                 4.41
ff_hot    16          5.27                 4.91
sf        11          4.63                 4.37
fs        15          6.92                 6.40
========  ==========  ===================  ===============

The tables' ratio ran 5 to 8 % above the bench's fitted gain ratio, and
the margin of 1.15 covers that. At sf and fs the last step that holds is
the last with both devices on. At ss_cold the derivative row ends the
ladder one step before the devices turn off, with 10.04 % on step 9, and
at tt two steps before, with 8.30 % on step 14 (same dc run).

Earlier ladders were compared at commit b758958, with R_AB's first devices,
from the tables by ``build/venv/bin/python doc/runs/ladder_study.py`` and
on the dc bench of the whole cell by ``signoff sim signoff/sigmoid_neuron.toml
dc --schematic --samples 0`` on a copy of the project whose design file held
each ladder. The equal ladder moved both gates 30 mV a step. The second
moved VN by 32 mV and VP by 20 mV a step for 16 steps. The third, the bent
ladder, took 11 such steps and then 5 steps of 40 mV on VP alone. The gain
ratio and the highest step of each are given in the table below.

============  =============  ==============  =============
Corner        Equal, 30 mV   32 and 20 mV    Bent
============  =============  ==============  =============
tt            6.96 (12)      4.81 (12)       6.12 (14)
ss_cold       2.56 (6)       4.02 (8)        4.02 (8)
ff_hot        5.39 (14)      3.25 (13)       4.11 (16)
sf            3.31 (9)       4.77 (11)       4.77 (11)
fs            5.19 (12)      3.16 (11)       6.33 (16)
============  =============  ==============  =============

The bent ladder held the row with 4.02 at ss_cold. The sized ladder's path
is close to it, and the sizing now writes it for any R_AB.

4.5 Flatness
------------

The sizing gives the incremental R_AB at the lowest setting over
V_B = VREF1 ± 2.2·n·UT (commit a6fc343, ``awagm size``). It falls by
2.7 % (tt), 3.0 % (sf), 3.4 % (fs), 3.6 % (ff_hot) and 6.0 % (ss_cold)
from its value at IIN = 0, and rises by at most 2.4 % (ss_cold). The
plan's budget is ±2 %, so the flatness is over budget at every corner,
although the derivative row holds. Eq. 8, with β taken from each
device's conductance over its overdrive, lies within 9 % of the tables'
R_AB at every corner.

5. SNR
======

5.1 Prediction
--------------

``awagm size`` predicts the noise of VOUT1 − VOUT2 from 1 kHz to 1 MHz at
the input of the derivative peak, at the lowest setting, from each
transistor's thermal and flicker densities in the tables. The flicker
exponents of the kit's models, 0.84 for nfet_01v8, 1.2 for nfet_01v8_lvt
and 0.88 for pfet_01v8_lvt, are used in place of 1. The prediction
(commit a6fc343, ``awagm size``) and the noise bench's snr_db_lowest, the
SNR at the lowest setting, from the run of section 7, are given in the
table below.

========  =========  ==========  ==========  ==========  ============  ===========
Corner    Swing (V)  Peak of D   Noise       SNR,        Tails         SNR, bench
                     (mV)        (mV rms)    predicted   (mV rms)      (dB)
                                             (dB)
========  =========  ==========  ==========  ==========  ============  ===========
tt        0.971      50.3        0.448       41.02       0.266         40.62
ss_cold   1.087      56.4        0.483       41.33       0.293         40.86
ff_hot    0.845      43.8        0.399       40.81       0.234         40.42
sf        0.968      50.2        0.453       40.89       0.266         40.46
fs        0.974      50.5        0.441       41.17       0.265         40.75
========  =========  ==========  ==========  ==========  ============  ===========

The prediction runs 0.4 to 0.5 dB above the bench. The budget at ff_hot,
where the SNR at the lowest setting is least, is given in the table below
in units of the output current, the noise of VOUT1 − VOUT2 over the
209.7 kΩ load, split into each group's thermal and flicker parts (commit
45a346c, ``build/venv/bin/python doc/runs/snr_budget.py ff_hot``). The
peak of D is 209.0 nA there.

===========  ==========  ==========  ==========
Group        Thermal     Flicker     Total
             (nA rms)    (nA rms)    (nA rms)
===========  ==========  ==========  ==========
tail         0.866       0.705       1.117
pair         1.036       0.056       1.038
mirror       0.716       0.272       0.766
loads        0.681       0.217       0.715
resistors    0.424       0.000       0.424
bias         0.115       0.099       0.152
R_AB         0.001       0.000       0.001
total        1.730       0.795       1.904
===========  ==========  ==========  ==========

For 40 dB the total may reach 2.090 nA rms, so the budget has 0.186 nA
rms to spare. With the first cut's 0.42/2 µm tails the tails gave more than
half of the predicted noise power, 0.420 of 0.557 mV rms at tt (commit
0525b5e, ``awagm size``), because the output mirror copies the input
branch alone and so passes about half of each tail's noise. A device's
flicker noise falls with its gate area at the same W/L and gm/ID, so
attempt 1 of section 5.2 gave the tails four times the area.

5.2 Attempts
------------

Five attempts were run on the whole cell. The first four ran the dc and
noise benches by ``signoff sim signoff/sigmoid_neuron.toml dc`` and
``noise`` with ``--schematic --samples 0`` on copies of the project whose
design file held the change, with the hand sizes and the bent ladder of
section 4.4. The first ran on the design of commit 9a22b4c and the next
three on that of commit b9dcfc2. The fifth is the design of commit a6fc343,
run by ``signoff run signoff/sigmoid_neuron.toml`` (section 7). The worst
figure of each row over the five corners is given in the table below.

===  ==========================================  ========  ==========  ========
No.  Change                                      SNR       Derivative  Gain
                                                 (dB)      error (%)   ratio
===  ==========================================  ========  ==========  ========
1    bias and tails 0.84/4 µm, four times the    40.39     8.58        1.00
     area at the same W/L
2    as 1, and the loads and output mirror       40.53     8.48        1.00
     4 × 1.73/4 µm
3    VREF1 = VREF2 = 0.85 V, bias and tails      40.49     9.04        1.00
     0.63/4 µm
4    as 1, and R_AB's PMOS 3 fingers             40.43     7.58        3.10
5    as 1, R_AB's NMOS 1.06/4 µm beside four     40.41     7.79        4.37
     0.92/4 µm PMOS fingers, sized ladder
===  ==========================================  ========  ==========  ========

Every attempt meets the SNR row. In attempts 1 to 3 the derivative error
at the lowest setting at ss_cold exceeds 8 %, and no ladder step holds
there. The longer tail holds its current within 1.6 % over the stage's
input sweep at ss_cold, against 4.6 % before (Sigmoid stage, section 4.2),
and the tail's rise with the input no longer offsets part of the output
mirror's droop. Attempt 4 found that R_AB's balance, not the tail, decides
the derivative error, and section 4.3 follows it. Attempt 5 meets all three
rows at every corner, and it is the design of ``design/sigmoid_neuron.toml``.

6. Swing against the resistor corner
====================================

``awagm size`` measures the 78.2 µm res_xhigh_po_0p69 load at each corner
with its own ngspice run (commit a6fc343). It is 246.7 kΩ at tt, sf and
fs, 283.7 kΩ at ss_cold with high resistors and 209.7 kΩ at ff_hot with
low ones, 1.15 and 0.85 times the tt value. The swing follows, at 1.09 V
at ss_cold and 0.85 V at ff_hot, so the top of the swing stays 0.71 V below
VDD at ss_cold.

7. Results on the schematic
===========================

The binding rows of the specification were run on the schematic, as the
cell has no layout yet (commit a6fc343, ``signoff run
signoff/sigmoid_neuron.toml``). Their worst figures over the five corners,
or over 40 mismatch samples at tt, are given in the table below with their
margins.

====================  ===============  ==============  ========  ========
Row                   Limit            Worst           Where     Margin
====================  ===============  ==============  ========  ========
sigmoid_error         at most 4 %      2.29 %          ss_cold   1.71 %
derivative_error      at most 8 %      7.79 %          ss_cold   0.21 %
gain_ratio            at least 4       4.37            sf        0.37
snr                   at least 40 dB   40.41 dB        ff_hot,   0.41 dB
                                                       highest
midpoint              −1 to 1 µA,      −0.188 µA       tt, 40    0.81 µA
                      3σ                               samples
midpoint_offset       −1 to 1 µA       −0.082 µA       ff_hot    0.92 µA
supply_current        at most 20 µA    17.15 µA        ff_hot    2.85 µA
derivative_mismatch   at most 8 %,     181.5 %         tt, 40    missed
                      3σ                               samples
snr_mismatch          at least 40 dB,  −60.4 dB        tt, 40    missed
                      3σ                               samples
====================  ===============  ==============  ========  ========

The snr row takes the least SNR over the lowest, nominal and highest
settings. At ff_hot the highest setting, ladder step 16, gives it, and the
lowest setting there gives the bench figure of section 5.1.

The same run held the stage's rows on its extracted layout, with the tail
node at 0.272 V at ss_cold against 0.25 V. The stage's area grew with the
longer tails to 1146 µm², from 984 µm² with the first cut's tails (commit
1f6539a, ``signoff run signoff/sigmoid_neuron.toml``).

The dc bench was also run once outside CI at four crossings that the
corners allow (commit a6fc343, ``bash doc/runs/crossings.sh``). Each adds
a corner to a configuration that includes the project's. The figures are
given in the table below, and every row holds.

==========================  =========  ==========  =======  ===========
Crossing                    Sigmoid    Derivative  Gain     Midpoint
                            error (%)  error (%)   ratio    shift (µA)
==========================  =========  ==========  =======  ===========
ss at 85 °C, high R and C   2.00       7.27        5.40     −0.080
ff at −40 °C, low R and C   2.31       7.87        8.01     −0.040
ss at −40 °C, low R and C   2.27       7.74        4.42     −0.034
ff at 85 °C, high R and C   1.32       6.85        4.90     −0.109
==========================  =========  ==========  =======  ===========

The derivative error at ff and −40 °C leaves 0.13 % of margin, the least
of all runs.

8. Open items
=============

The two mismatch rows miss by far on the schematic. They come from the
offset and gain difference between the stages, which the matching of the
stages takes up, with the choice of d and its split between the stages of
section 4.3. R_AB's flatness at the lowest gain is over the plan's budget
at every corner although the derivative row holds (section 4.5). The
margins of the derivative error at ss_cold and at the crossing of ff and
−40 °C, and of the SNR at ff_hot, are small (section 7). The noise bench
was not run at the crossings. The tables describe a 1 µm finger, so the
predicted operating points of other finger widths carry the kit's width
binning. The whole cell has no layout, and no row is yet measured on an
extracted netlist.
