=============================
Matching of the two stages
=============================

1. Description
==============

The derivative VOUT1 − VOUT2 is the small difference of two large outputs,
so any offset or gain difference between the two stages appears in it
directly. The plan budgets at most 0.9 mV (1σ) of offset between the stages
and 0.1 % (3σ) of gain difference, at d near 0.2 (awagm architecture,
section 3.3). This note gives the whole cell's figures over mismatch at tt
and splits them by device group, and records the attempts made so far. The
structures that might meet the budget, the choice of d and the cell sized
at it are still open, and section 7 lists them.

2. Figures
==========

The dc bench's script fits VOUT2 at the lowest setting as it fits VOUT1,
and prints the two figures below once a run.

===================  ========================================================
Figure               Definition
===================  ========================================================
stage_offset_ua      I0 of VOUT2 less I0 of VOUT1, less the design step d
                     over the mean of the two fitted slopes A, in µA of IIN
stage_gain_pct       S of VOUT1 over S of VOUT2, less 1, in percent
===================  ========================================================

The design step d comes from the sizing. A run whose VOUT1 or VOUT2 fit
breaks any rule of Benches of the neuron, section 4, prints 100 for both.
A fit that converged but whose transition leaves the sweep counts as
broken, since its offset would be extrapolated. An offset of 1 µA of IIN is
A·n·UT of V_B, 22.4 mV at tt at the lowest gain with the sizing's n·UT of
38.0 mV (commit a6fc343, ``awagm size``, and the dc bench of the run of
Pair and R_AB study, section 7), and the tables below give the offset in
mV of V_B.

3. Whole cell over mismatch
===========================

The dc files of the 40 mismatch samples at tt from the run of Pair and
R_AB study, section 7 (commit a6fc343, ``signoff run
signoff/sigmoid_neuron.toml``), were measured again by the dc bench's
script of commit 4338eef, ``build/venv/bin/python -m awagm.measure dc``
with SIGNOFF_DIR set to each sample's run folder. The mean and the sample
standard deviation of each figure are given in the table below.

===============  ==========  ==========  ===================  ==========
Figure           Mean        1σ          Range of 40 samples  Budget, 1σ
===============  ==========  ==========  ===================  ==========
Offset (mV)      −0.34       1.25        −2.44 to 2.07        0.9
Gain (%)         0.15        4.27        −9.95 to 7.91        0.033
===============  ==========  ==========  ===================  ==========

The offset is 1.4 times its budget and the gain difference 130 times its
budget. A gain difference ε between the stages adds ε·S·σ(x) to D, about
ε/(d/4) of its peak, so 4.27 % alone is worth about 80 % of the peak. The
same samples gave a derivative error of 58.5 % on average with a σ of
41.0 %, where the script of that run printed 100 for a D with a negative
extreme. The script now prints such a D's full error, and the run of
Benches of the neuron, section 5, gives 145.1 % and 295.7 % over 40
samples. This is why derivative_mismatch and snr_mismatch miss by far on
the schematic.

4. Split by device group
========================

Each device's sensitivity was found at tt and the lowest gain (commit
4338eef, ``build/venv/bin/python doc/runs/matching_split.py`` after ``make
design``). One ngspice process runs the nominal sweep and then one sweep
with a 1 mV source in series with the gate of one device's fingers, or with
one output resistor 0.1 % longer. Each device's sigma follows from the kit's
mismatch coefficients, which give each finger a threshold sigma of the
coefficient over √(W·L), and each resistor a relative sigma of the
coefficient over √(W·L) of its body. The kit scales nfet_01v8's coefficient
by a factor of the size, 1.29 for the 0.84/4 µm tail finger, and the run
applies it. A device of N fingers takes the finger's sigma over √N, and the
devices of a group add in power. The figures of each group are given in the
table below, at 1σ.

===============  ================  ===========  ==========
Group            Sigma of one      Offset (mV)  Gain (%)
                 device
===============  ================  ===========  ==========
tail             1.18 mV           0.007        1.458
pair             0.61 to 0.68 mV   1.192        0.014
load             4.14 mV           0.662        3.455
output mirror    4.14 mV           0.736        3.495
output load      0.63 %            0.014        0.850
total                              1.549        5.196
===============  ================  ===========  ==========

The pair sets most of the offset, and the PMOS loads and output mirrors set
most of the gain difference. Each stage's output current is its input
branch current times the ratio of its output mirror to its load, and a
pfet_01v8_lvt finger of 1.73/2 µm has a threshold sigma of 5.85 mV, which
at a gm/ID near 8 moves that ratio by about 4.7 % a stage. The shared bias
diode and R_AB move both stages alike and are left out.

5. Split against the whole cell
===============================

The split's total lies above the whole cell's figures of section 3, by 24 %
in offset (1.549 against 1.25 mV) and by 22 % in gain (5.196 against
4.27 %). The standard deviation of 40 samples carries about 11 % of
sampling error at 1σ, so the difference is about two of those. The split
takes each sensitivity as linear and at the lowest gain, and it leaves out
the resistor heads, whose mismatch coefficient applies to a head of about
0.1 % of the load.

6. Attempts
===========

6.1 Longer loads and output mirrors
-----------------------------------

The first attempt sizes the devices that set each stage's gain by
Pelgrom's law. The load, the reference load and the output mirror of each
stage go from 2 fingers of 1.73/2 µm to 4 fingers of 1.73/4 µm, four times
the gate area at the same W/L, which halves their threshold sigma. A copy
of the design was sized by ``awagm size``, split by device group and run
over 40 samples at tt on the schematic (commit 50dd50d, ``bash
doc/runs/matching_attempt.sh``). The figures are given in the table below
beside the design's.

========================  ===========  ===========  ==========  ==========
Figure                    Design       Attempt 1    Budget or   Unit
                                                    limit
========================  ===========  ===========  ==========  ==========
offset, 1σ                1.25         1.11         0.9         mV
gain difference, 1σ       4.27         2.02         0.033       %
split, offset             1.549        1.287                    mV
split, gain difference    5.196        3.044                    %
derivative_mismatch       181.5        144.3        at most 8   %, 3σ
snr_mismatch              −60.4        −30.2        at least    dB, 3σ
                                                    40
========================  ===========  ===========  ==========  ==========

Both derivative_mismatch figures were made while the script printed 100
for a D with a negative extreme. The gain difference halves, as Pelgrom's
law has it, and both rows still miss by far. The PMOS row of the stage layout had room for the longer
fingers beside the pair's row, so the stage's bounding box stays at
1146.4 µm² (commit 50dd50d with the attempt's design file, ``awagm size``
and ``awagm layout``), and the gate area grows by 62 µm² a stage. Here the
split lies 51 % above the whole cell's gain difference, against 22 % for
the design, and the cause was not found.

7. Open items
=============

The budget asks about 130 times less gain difference than the design has,
and 60 times less than attempt 1. By Pelgrom's law the load and mirror
area would have to grow by about 17,000 times for that, so devices sized
for the budget cannot reach it alone, and a device shared by both stages or
a trim must carry it. The attempts of those two kinds, the design review of
a trim, the choice of d and the cell sized at it are not done yet, and the
stage's offset row is not yet held to 0.63 mV a pair. The split's excess
over the whole cell's figures is not explained.
