=============================
Matching of the two stages
=============================

1. Description
==============

The derivative VOUT1 − VOUT2 is the small difference of two large outputs,
so any offset or gain difference between the two stages appears in it
directly. The cell takes the centred output of awagm architecture, section
3.1. Stage 1's pair takes its input on the wide side and stage 2's on the
narrow side, each ratioed by √K, so the stages switch d/2 either side of
VREF2 with d = ln K = 2·ln(wide/narrow). VOUT1's load takes a half leg of
each stage and is their mean, and VOUT2's load takes a full leg of stage 2.
D = VOUT1 − VOUT2 then peaks at VOUT1's own midpoint at (S/2)·tanh(d/4).

This note chooses d from runs of the whole cell at four steps, gives the
cell at the chosen step over mismatch with its split by device group,
costs the gain devices that a small step between the stages would need,
and records the attempts made. The plan budgets at most 1.5 mV (1σ) of
offset between the stages and 0.3 % of S at 3σ for the step at the top of
the input range (awagm architecture, section 3.3).

2. Figures
==========

The dc bench prints step_top_pct, stage_gain_pct and stage_offset_ua,
defined in Benches of the neuron, section 3. The step at the top is taken
from the plateaus at the highest setting, or at the held setting in a
mismatch sample. An offset of 1 µA of IIN at the lowest gain is A·n·UT of
V_B, and the tables below give the offset in mV of V_B with the sizing's
n·UT at tt. The offset comes from the lowest-gain fits. VOUT1's fitted
midpoint is the mean of the stages' midpoints weighted by their swings, so
a device that changes one stage's swing moves that figure as well.

3. Choice of the step d
=======================

The whole cell was sized and run at four targets of d with the design file
of commit 93836b7 as it stands but for its step (``build/venv/bin/python
doc/runs/step_study.py D FOLDER --cores 2`` at that commit, with D of 0.6,
0.8, 1.0 and 1.4). For each target the script copies the tracked files,
sizes the design, finds the highest setting at tt without mismatch and
holds it, then runs both benches at the five corners and over 40 mismatch
samples at tt on the schematic with ``signoff sim``, and the device split
of section 5. The results are given in the table below. A worst figure
names its corner.

=============================  ============  ============  ============  ============
Figure                         d = 0.6       d = 0.8       d = 1.0       d = 1.4
=============================  ============  ============  ============  ============
wide to narrow fingers         19 to 14      18 to 12      18 to 11      22 to 11
d of those fingers             0.611         0.811         0.985         1.386
held setting                   ladder12      ladder13      ladder13      ladder13
derivative_error, worst (%)    7.80 ss_cold  7.95 tt       7.68 tt       100 ff_hot
at the lowest gain (%)         4.01 ss_cold  4.64 ss_cold  5.28 ss_cold  100 ff_hot
sigmoid_error, worst (%)       1.37 fs       1.51 tt       1.51 tt       100 ff_hot
snr, least (dB)                48.16 ff_hot  50.47 ff_hot  51.99 ff_hot  54.44 ff_hot
gain_ratio, least              2.61 ss_cold  2.62 ss_cold  2.63 ss_cold  0 ff_hot
gain_ratio at sf               3.12          3.13          3.15          3.80
derivative_mismatch, 3σ (%)    69.6          51.3          36.2          30.4
snr_mismatch, 3σ (dB)          44.2          47.4          49.9          52.9
offset, mean (mV)              −1.15         −1.76         −1.93         −2.65
offset, 1σ (mV)                1.38          1.24          1.36          1.47
step at the top, mean (%)      −0.01         −0.11         0.15          0.01
step at the top, 1σ (%)        1.74          1.70          1.74          1.74
split, step, transistors (%)   2.10          2.10          2.10          2.10
split, step, resistors (%)     0.87          0.87          0.87          0.87
split, offset (mV)             1.49          1.59          1.66          1.77
=============================  ============  ============  ============  ============

The chosen step is d = 1.0, which the sizing takes as 18 wide to 11 narrow
fingers, d = 0.985. A larger d lowers both mismatch figures, as the step
at the top weighs about 2/tanh(d/4) in the derivative error. At d = 1.4 the
lowest gain's VOUT1, the mean of two stages 1.4 n·UT apart, has a
transition too wide for the input range at ff_hot, so its fit leaves the
sweep and both shape rows print 100 there. The ideal centred shape error at
the lowest gain's span, which the sizing reports, is 2.6 % at ff_hot for
d = 0.985 and 5.4 % for d = 1.386.

The gain_ratio row misses at ss_cold and sf at every d. At ss_cold the
derivative error passes 8 % at ladder step 6 for d up to 1.0, 9.1 % at
d = 0.6 and 8.6 % at d = 1.0, and at step 5 for d = 1.4, while the
side-step cell of commit 816c047 reached step 8 there. The ladder's upper steps leave R_AB's devices with
overdrives of tens of mV at ss_cold, and the incremental R_AB then changes
over the transition (Pair and R_AB study). The fits of the two stages'
outputs apart show it. At ss_cold on ladder step 8, stage 2's A exceeds
stage 1's by 8.8 % at d = 0.6, 14.5 % at 1.0 and 20.5 % at 1.4, since the
stages see R_AB d·n·UT apart on V_B. The derivative error at step 6 moves
little with d, so the flatness of R_AB over the transition, not d, ends
the ladder. It stays an open item of the R_AB study.

The SNR that ``awagm size`` predicts from the tables at ff_hot, 48.04,
50.36, 51.89 and 54.38 dB for the four steps, lies within 0.12 dB of the
bench's, so the SNR budget closes at the chosen step with 12 dB of margin
over the 40 dB row.

4. Whole cell over mismatch
===========================

The cell at d = 0.985 gives the figures below over 40 samples at tt on the
schematic, each sample measured at the lowest, nominal and held settings
(the run of section 3 at d = 1.0).

======================  ========  ========  ===================  ===========
Figure                  Mean      1σ        Range of 40 samples  Budget
======================  ========  ========  ===================  ===========
offset (mV)             −1.93     1.36      −4.57 to 1.44        1.5 at 1σ
step at the top (%)     0.15      1.74      −2.61 to 3.96        0.3 at 3σ
derivative error (%)    14.41     7.26      6.99 to 29.44        8 at 3σ
snr (dB)                52.21     0.75      50.86 to 53.74       40 at 3σ
======================  ========  ========  ===================  ===========

snr_mismatch holds with 9.9 dB of margin at mean − 3σ. derivative_mismatch
misses, at 36.2 % against 8 %, and the step at the top sets it. The step's
σ is 17 times its 1σ budget of 0.1 %. Without mismatch the cell prints
7.68 % at tt, at the held setting, so the row has little room before any
step. The offset's σ lies within its budget. Its mean of −1.93 mV is the fits' own,
since the split's nominal run gives −2.14 mV with no mismatch at all.

4.1 At the held step of the balanced ladder
--------------------------------------------

The balanced ladder (Benches of the neuron, section 2) moved the held step
to ladder step 13 of 24, the lowest at which A at tt is at least 4.4 times
A at the lowest setting. There the ratio is 4.67 and the cell without
mismatch prints 4.45 % of derivative error, against 7.68 % at the earlier
held step. This is not a matching attempt, since no device changed. The
figures over 40 samples at tt on the schematic are given in the table
below (commit 9e185bd, ``signoff run signoff/sigmoid_neuron.toml`` in
``.ci/run``). The offset is taken at the nominal setting, whose fits stay
inside the sweep at every corner, and is converted with the nominal
setting's own A.

======================  ========  ========  ===================  ===========
Figure                  Mean      1σ        Range of 40 samples  Budget
======================  ========  ========  ===================  ===========
offset (mV)             −1.83     1.41      −4.52 to 1.58        1.5 at 1σ
step at the top (%)     0.16      1.74      −2.60 to 3.98        0.3 at 3σ
derivative error (%)    14.79     7.19      4.01 to 28.48        8 at 3σ
snr (dB)                52.22     0.75      50.88 to 53.75       40 at 3σ
======================  ========  ========  ===================  ===========

derivative_mismatch gives 36.4 % at mean + 3σ, and snr_mismatch 49.96 dB at
mean − 3σ. The room that the lower held step won does not show in the
row, because the step at the top moves the derivative error at every
setting alike and its σ is unchanged. Six samples of 40 hold within 8 %.
The nominal setting's offset without mismatch is −1.93 mV, the fits' own
as before.

5. Split by device group
========================

Each device's sensitivity was found at tt by ``doc/runs/matching_split.py``
in each copy of section 3. One ngspice process runs the nominal sweeps and
then those with a 1 mV source in series with the gate of one device's
fingers, or with one output resistor 0.1 % longer. The offset comes from
the sweep at the lowest setting and the step from that at the held setting.
Each finger's threshold sigma is the kit's coefficient over √(W·L), and
each resistor's relative sigma the kit's coefficient over √(W·L) of its
body. The kit scales nfet_01v8's coefficient by a factor of the size, and
the script applies it. A device of N fingers takes the finger's sigma over
√N, and the devices of a group add in power. The split at d = 0.985 is
given in the table below, at 1σ.

===============  ===========  ========
Group            Offset (mV)  Step (%)
===============  ===========  ========
tail             0.268        0.718
pair             1.260        0.002
load             0.619        0.877
output legs      0.852        1.763
output load      0.015        0.870
transistors      1.664        2.095
resistors        0.015        0.870
total            1.664        2.269
===============  ===========  ========

The output legs carry most of the step. A full leg enters it with a weight
of 1 and each half leg with ½, each stage's tail and input-side load with
½, and each output resistor with 1. The pair sets the offset and leaves
the step alone. The split's step lies 30 % above the 40 samples' σ of
1.74 %, against 11 % of sampling error at 1σ, and the cause was not found.

6. Gain devices and their area
==============================

The step's transistor part must end small against what a ratio trim of
stage 2 leaves, 14 to 17 % of it at −40 and 85 °C (awagm architecture,
section 3.4). ``build/venv/bin/python doc/runs/gain_device_area.py`` at
commit 40888ba costs two structures from the tables. It takes each
gain-setting device's gm/ID at its current at tt, ss_cold and ff_hot, and
sizes its gate area by Pelgrom's law so that the transistor part of the step
is 0.3 % or 0.5 % at 1σ, at the corner that needs most. The headroom is
taken at ss_cold with the branch at the whole tail current of 4 µA and the
top of VOUT at 1.36 V. Structure A is the stage as it is, with
nfet_01v8_lvt pairs and pfet_01v8_lvt loads and legs into resistors to VSS.
Structure B1 turns the stage over, with a PMOS pair, nfet_01v8 loads and
legs, and resistors to VDD, so that VOUT falls from VDD. Structure B2 adds a
pfet_01v8 mirror after B1's legs so that VOUT rises from VSS. The totals of
all gain-setting transistors of both stages are given in the table below,
for the loads' gm/ID at which each structure fits the headroom.

=========  ============  ===========  ===========  =====================
Structure  Loads' gm/ID  Area, 0.3 %  Area, 0.5 %  Least headroom margin
           at tt         (µm²)        (µm²)
=========  ============  ===========  ===========  =====================
A          6             5625         2025         10 mV, tail
A          8             9524         3429         12 mV, tail
B1         8             1956         704          71 mV, leg
B2         8             5694         2050         57 mV, sink
=========  ============  ===========  ===========  =====================

Neither structure fits at a loads' gm/ID of 5 or less. The legs of A then
need more than the 0.44 V that the swing leaves below VDD, and those of
B1 more than the drop its swing allows. The area grows with the square of
the length at a fixed gm/ID and current, and the sizes above need lengths
of about 20 to 35 µm, which the tables, whose longest length is 4 µm, only
reach at the same W/L. A pfet_01v8 pair in B1 does not fit at VREF2 =
0.8 V, as its tail has 287 mV too little headroom.

The cell keeps structure A at the tables' longest length. Its loads, the
reference loads and the legs are 1.73/4 µm fingers at gm/ID 8, four a load
and a full leg and two a half leg, and its tails four 1.00/4 µm fingers at
gm/ID 10. The gain-setting transistors of both stages take 143 µm² of gate,
the two load resistors 108 µm². The transistor part of the step is 2.10 %
at 1σ by the split of section 5, so a trim leaving 17 % of it would still
leave 0.36 %, more than three times the 0.1 % budget. B1 reaches 0.5 % in
704 µm² of gate. The stage's headroom, layout and stage rows would all
change with it.

7. Attempts
===========

7.1 Side-step output with longer loads and output mirrors
---------------------------------------------------------

The first attempt kept the reference's side-step output, with VOUT1 stage 1
alone and d = 0.21, and sized the devices that set each stage's gain by
Pelgrom's law. The load, the reference load and the output mirror of each
stage went from 2 fingers of 1.73/2 µm to 4 fingers of 1.73/4 µm. A copy of
the design was sized by ``awagm size``, split by device group and run over
40 samples at tt on the schematic (commit 50dd50d, ``bash
doc/runs/matching_attempt.sh``). The figures are given in the table below
beside those of the design of that commit.

========================  ===========  ===========  ==========  ==========
Figure                    Design       Attempt 1    Budget or   Unit
                                                    limit
========================  ===========  ===========  ==========  ==========
offset, 1σ                1.25         1.11         0.9         mV
gain difference, 1σ       4.27         2.02         0.033       %
derivative_mismatch       181.5        144.3        at most 8   %, 3σ
snr_mismatch              −60.4        −30.2        at least    dB, 3σ
                                                    40
========================  ===========  ===========  ==========  ==========

Both derivative_mismatch figures were made while the script printed 100
for a D with a negative extreme, and the gain difference came from the
lowest-gain fits. The budgets in the table are those of the side-step
plan. The run of commit 816c047 later gave the side-step design 1032 % and
−60.4 dB with a negative extreme's full error printed.

7.2 Centred output
------------------

The second attempt is the structure of this note: the centred output at
d = 0.985, the loads and legs of section 6 at 1.73/4 µm, and tails of
1.00/4 µm. It meets snr_mismatch on the schematic, at 49.9 dB, and leaves
derivative_mismatch at 36.2 % (section 4). A step ε at the top costs about
2ε/tanh(d/4) of the peak, 8.2ε at d = 0.985, where the side step's gain
difference cost about ε/tanh(d/4), 19ε at d = 0.21.

8. Open items
=============

derivative_mismatch misses by the step at the top, whose σ is 17 times its
budget. A ratio trim of stage 2, the third attempt, is certain. With the
transistor part of structure A it would still leave about 0.36 % at 1σ,
so the trim needs a smaller transistor part as well, such as the
turned-over stage B1 of section 6. The balanced ladder brought the
gain_ratio row within its limit at every corner on the schematic, with
5.30 at sf the least (Benches of the neuron, section 5). The least room
for mismatch over the lowest, nominal and held settings of the tt process
is 2.10 % at −40 °C, where the lowest setting gives 5.90 % without
mismatch, against 3.55 % at 27 °C and 4.28 % at 85 °C. The stage's offset
row is not yet held to the 1.5 mV between the stages. The split's excess
over the samples' σ is not explained.
