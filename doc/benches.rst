=======================
Benches of the neuron
=======================

1. Description
==============

Two ngspice benches measure the whole cell ``sigmoid_neuron``. The dc bench
sweeps IIN at every gain setting, and the noise bench adds the output noise
and the bandwidth at the input of the derivative peak. ``awagm netlist``
writes both from the sizing, ``build/design/sigmoid_neuron.json``, into
``build/benches/``, and ``signoff`` runs ``awagm.measure`` after each run of
a bench to print its figures. The script reads the gain settings from the
same sizing. Committed copies sit in ``benches/``, held equal to the built
ones by the rebuilt check. Every finger of the schematic carries the drain
and source junctions that the layout draws (section 6).

The cell measured here is the whole neuron as ``awagm size`` sizes it (Pair
and R_AB study, section 2, and Matching of the two stages). R_AB is one
nfet_01v8_lvt finger of W/L 1.06/4 beside four pfet_01v8_lvt fingers of
W/L 0.92/4, between IIN and VREF1, and the PMOS fingers sit in a well of
their own on VREF1. Both stages share one bias diode of W/L 1.00/4 and
mirror four times its 1 µA into their tails. Stage 1's pair has 18 input
fingers against 11 reference fingers and stage 2's 11 against 18, so
K = (18/11)² and d = ln K is 0.985. The loads are pfet_01v8_lvt diodes of
four 1.73/4 µm fingers. VOUT1 takes a half leg of two fingers from each
stage and VOUT2 a full leg of four fingers from stage 2, each output into a
78.3 µm res_xhigh_po_0p69 resistor to VSS, about 247 kΩ at tt. VOUT1 is
then the mean of both stages, and D = VOUT1 − VOUT2 peaks at VOUT1's own
midpoint.

2. Bench set-up
===============

Both benches feed the cell as given in the table below. All sources are
ideal, as the benches are not part of the cell.

=========  =====================================================
Pin        Source
=========  =====================================================
VDD        the corner's supply, ``{vdd}``
VREF1      0.80 V
VREF2      0.80 V
VN, VP     the gain setting, changed with ``alter`` between sweeps
IBIAS      1 µA from VDD into the pin
IIN        current into the pin, −5 to +5 µA in 0.05 µA steps
=========  =====================================================

Each output also has a diode to VSS and one to VDD, of 1e-18 A saturation
current, reverse-biased over the whole swing. The load resistor's voltage
term turns its resistance negative some hundred volts from the rails, and
without the clamps gmin stepping once put a sweep point on that branch, at
VOUT2 = −4040 V, when the bias device and tails were 0.84/4 µm at sf.

Each sweep of IIN runs as a transient on a ramp, not as a dc sweep. The
source IIN follows a piecewise-linear ramp with a corner at every sweep
point, one point each 10⁶ s of simulated time, and the transient keeps a
time point at each corner. ``linearize`` and ``compose`` then give a plot
whose scale is IIN at the 201 points of the sweep. In the kit's HSPICE mode
a dc sweep solves every point from a cold start, so each point ran through
gmin stepping, and at commit 40888ba with the clamps' series resistance
tried at 1 kΩ such a start put one point at tt on the false branch, with
VOUT2 at −428 V. The transient starts each point from the one before. Its
capacitor currents are below 1e-19 A at that pace. The bench sets reltol
to 1e-7, vntol to 1e-11 V, abstol to 1e-17 A and trtol to 10¹² for the
transient, so that each point is solved to the dc solution and the step is
never cut, and sets the defaults back before the noise and ac analyses. A
unit test sweeps a diode, a capacitor and a controlled source both ways in
one ngspice process and holds the outputs within 0.1 µV of each other.

The gain settings come from the sizing. The lowest gain has VN = 1.8 V and
VP = 0, and the nominal setting VN = 1.645 V and VP = 0. A ladder of 24
settings then moves VN down and VP up to VN = 1.300 V and VP = 0.545 V.
``awagm size`` walks it on a 5 mV grid, and at each step takes the
direction in which the incremental R_AB of the tables' triode grid is least
tilted over the transition at the corners whose range may still end
(Pair and R_AB study, section 4.4). The sizing ends the ladder early at the
first step where R_AB's junctions take more than 1 % of IIN at +5 or
−5 µA at any corner. On this ladder they take at most 0.32 %, at sf, and
no step is cut.

The sizing then runs the dc bench of the cell without mismatch at every
corner, and at −40 and 85 °C of the tt process, one ngspice process a run.
It fails when a corner's range reaches the ladder's last step. It writes the
held step, the lowest ladder step whose A at tt is at least 4.4 times A at
the lowest setting, and the steps that the same rule gives at −40 and
85 °C. It also writes the setting at which the offset between the stages
is taken, the first of the lowest, nominal and held settings whose fits of
VOUT1 and VOUT2 stay inside the sweep at every corner.

A corner run sweeps all 26 settings in one ngspice process and writes one
file a setting into its run folder. A mismatch sample sweeps only the
lowest, the nominal and the held setting, so that every sample is measured
at gain codes fixed without mismatch. A code searched again in each sample
would pick a code at which that sample passes. The bench tells the two
apart by the kit's mismatch switch, ``mc_mm_switch``, which a voltage
source puts on a node of its own. The bench writes its value after the
first sweep into ``mismatch.txt``, and the measurement script reads it
from there.

The noise bench finds the input at which VOUT1 first crosses the middle of
its swing, the mean of its values at −5 and +5 µA, by linear interpolation
between the two sweep points around it, and takes D there in the same way.
With the centred output this is the peak of the derivative. The largest D
is not used, since a gain difference between the stages can move it onto
the step at the top of the sweep. The bench sets IIN to that input and runs
a noise analysis of v(VOUT1, VOUT2) from 1 kHz to 1 MHz at 20 points a
decade and an ac analysis from 1 kHz to 1 GHz.

3. Figures
==========

The figures of the dc bench are defined in the table below. Each is printed
once a run as ``name = number``.

=========================  ====================================================
Figure                     Definition
=========================  ====================================================
sigmoid_error_pct          VOUT1 fitted to V0 + S/(1 + exp(−A(IIN − I0))) by
                           least squares. The largest residual over the sweep
                           in percent of S, the largest over the lowest,
                           nominal and highest settings.
derivative_error_pct       D against k·dVOUT1_fit/dIIN, with k > 0 fitted by
                           linear least squares and no shift. The largest
                           deviation in percent of the largest k·dVOUT1/dIIN,
                           the largest over the same three settings.
gain_ratio                 A at the highest setting over A at the lowest.
midpoint_shift_ua          I0 at the lowest setting, less the design value of
                           0 µA.
supply_ua                  the largest current from the VDD source over every
                           sweep, IBIAS included.
=========================  ====================================================

The highest setting is the last ladder step, counted up from the first,
before which every step holds sigmoid_error and derivative_error within
their rows. When the first step already fails, the highest setting is the
lowest. In a mismatch sample the highest setting is the held step, with no
search. The value at each of the three settings is printed as well, as
``sigmoid_error_pct_lowest`` and so on, with ``gain_a_lowest``,
``gain_a_highest`` in 1/µA and ``highest_step``. The two errors at the
ladder step just beyond the highest are printed as
``sigmoid_error_pct_beyond`` and ``derivative_error_pct_beyond``, and are
left out in a sample.

The dc bench also prints the difference between the two stages, defined in
the table below.

=========================  ====================================================
Figure                     Definition
=========================  ====================================================
step_top_pct               D(+5 µA) − D(−5 µA) at the highest setting, in
                           percent of VOUT1(+5 µA) − VOUT1(−5 µA), the step
                           at the top of the range.
stage_gain_pct             200·(S1/S2 − 1) at the highest setting, with S1 and
                           S2 the spans of VOUT1 and VOUT2 between the sweep
                           ends. VOUT1 is the mean of both stages, so stage 1's
                           gain over stage 2's is 1 + 2·(S1/S2 − 1).
stage_offset_ua            2·(I0 of VOUT2 − I0 of VOUT1) − d/A2 at the
                           sizing's offset setting, with A2 the fitted A of
                           VOUT2. VOUT1's midpoint lies halfway between the
                           stages' and VOUT2's is stage 2's, so this is the
                           offset of stage 2 against stage 1 less the design
                           step.
=========================  ====================================================

Both stage gain figures come from the plateaus at the highest setting, where
the sweep reaches them. At the lowest setting the plateaus lie outside the
sweep, and a gain difference taken from fits there is extrapolated.

The figures of the noise bench are defined in the table below. The noise
bench finds its highest setting from its own sweeps by the same rule, or
takes the held step in a sample.

=========================  ====================================================
Figure                     Definition
=========================  ====================================================
snr_db                     20·log10 of D where VOUT1 crosses the middle of its
                           swing over the rms noise of v(VOUT1, VOUT2) from
                           1 kHz to 1 MHz there, the least over the lowest,
                           nominal and highest settings.
bandwidth_mhz              the −3 dB frequencies of VOUT1 over IIN and of VOUT2
                           over IIN, each against its value at 1 kHz, the lower
                           of the two, the least over the same three settings.
=========================  ====================================================

The transfer to VOUT1 − VOUT2 is near zero at the derivative peak, so the
bandwidth is taken from the two outputs apart.

4. Special cases
================

A setting prints a sigmoid error of 100 when its fitted 10 to 90 %
transition, I0 ± ln 9/A, does not lie inside the sweep, when its A reaches
the fit's bound of 2000/µA, when its transition is narrower than four sweep
steps, or when its output does not rise. Its derivative error is then 100
as well. When the lowest setting's fit breaks any of these rules, the run
prints a gain_ratio of 0 and a midpoint_shift_ua of 100, since its A and
I0 would be extrapolated. A derivative error of 100 is also printed when k comes out
negative or zero. When the extreme of D with the largest magnitude is
negative, the derivative error is the larger of 100 and its error against
k times the slope, so that a statistic over mismatch samples is not
clipped at 100.

A setting whose D runs against the slope of the fitted sigmoid, or whose
peak is not positive, prints an snr of −100 dB. A gain difference between
the stages that leaves a negative step at the top of the sweep larger than
the peak does not count as such, since the derivative error holds it.

The script prints no figure at all and exits non-zero when a file is
missing, a line cannot be read, a value is not finite, the sweep does not
follow its grid, an output lies outside −0.5 to 2.5 V, the noise bench's integrated noise differs by more than 2 %
from the spectrum integrated again by the script, or an output does not
fall by 3 dB up to 1 GHz. It also stops when ``mismatch.txt`` is missing,
garbled or holds a value other than 0 or 1, when the noise bench's input or
D at the middle crossing differs from those that the script finds in the
same sweep by more than 1 nA or by more than 1 µV plus 0.01 % of D, and
when the sizing names an offset setting that a sample does not sweep. A
corner run stops when every ladder step passes, since the range may then go
on past the ladder and the gain ratio is not known. A corner run at tt also
stops when the lowest step whose A is 4.4 times the lowest setting's
differs from the held step of the sizing. A non-positive span of VOUT1 or VOUT2 at the
highest setting prints 100 for both stage gain figures.

5. Figures on the schematic
===========================

The figures below are those of the cell on its schematic with the centred
output at d = 0.985 and the balanced ladder (commit 9e185bd, ``signoff run
signoff/sigmoid_neuron.toml`` in ``.ci/run``). The options tried before the
design are recorded in the Pair and R_AB study, sections 4 and 5, and the
choice of d in Matching of the two stages, section 3.

===========  =========  ==========  =======  ===========  ========  =======  =========
Corner       Sigmoid    Derivative  Gain     Midpoint     Supply    SNR      Bandwidth
             error (%)  error (%)   ratio    shift (µA)   (µA)      (dB)     (MHz)
===========  =========  ==========  =======  ===========  ========  =======  =========
tt           1.55       5.66        7.59     −0.018       17.06     52.20    1.57
ss_cold      1.93       7.14        7.97     −0.004       16.98     52.51    1.38
ff_hot       2.22       7.84        12.23    −0.036       17.13     51.97    1.06
sf           1.55       7.73        5.30     −0.018       17.10     52.08    2.09
fs           1.98       7.21        9.20     −0.010       17.01     52.35    1.42
Limit        at most 4  at most 8   at       −1 to 1      at most   at       at least
                                    least 4               20        least    1
                                                                    40
===========  =========  ==========  =======  ===========  ========  =======  =========

Every row holds at every corner. The highest setting is ladder step 16 at
tt, 10 at ss_cold, 23 at ff_hot, 12 at sf and 19 at fs, so every corner's
range ends inside the ladder of 24. The derivative error at the step beyond
is 8.24, 10.23, 9.49, 9.64 and 11.87 % in the same order. The derivative
error at the highest step sets the derivative row at every corner, and the
nominal setting gives 4.29 % at ss_cold. The least margin of the
derivative error is 0.16 % at ff_hot. The bandwidth is the least at the
highest setting, where R_AB is largest, and is 1.06 MHz at ff_hot. The
offset between the stages, taken at the nominal setting, is −0.069 µA at
tt and −0.104 µA at ff_hot.

The held step is ladder step 13, where A at tt is 4.67 times A at the
lowest setting and the derivative error without mismatch is 4.45 %. At
−40 °C of the tt process the same rule gives step 9, at 4.44 times and
2.72 %, where the lowest setting gives 5.90 %. At 85 °C it gives step 16,
at 4.51 times and 3.72 %. The sizing's runs gave these, and a run of the
dc bench through ``signoff sim`` with both temperatures added as corners
gave the same steps and figures (commit fd1d082, ``bash
doc/runs/held_temperatures.sh``). A at a fixed setting rises as the
temperature falls, so VN and VP are set at the temperature at which the
cell runs. A setting inside the range at 27 °C can lie beyond the range at
−40 °C, where it fails the derivative row.

Over 40 mismatch samples at tt, each measured at the lowest, nominal and
held settings, the midpoint shift has a mean of −0.023 µA and a σ of
0.030 µA, so the mean ± 3σ spans −0.113 to 0.066 µA, inside ±1 µA. The
derivative error has a mean of 14.79 % and a σ of 7.19 %, and 6 samples of
40 hold it within 8 %. The mean + 3σ is 36.4 %. The snr has a mean of
52.22 dB and a σ of 0.75 dB, and the mean − 3σ is 49.96 dB. The step at the
top of the range between the two stages causes the derivative's miss
(Matching of the two stages, section 4).

The dc bench was also run once outside CI at four crossings that the
corners allow (commit 9e185bd, ``bash doc/runs/crossings.sh``). Every row
holds at each crossing. The gain ratio is 12.84 at ff and −40 °C, 7.97 at
ss with low resistors at −40 °C, 12.25 at ff with high resistors at 85 °C
and 7.47 at ss and 85 °C, where the derivative error is 7.24, 7.20, 7.92
and 7.10 %.

6. Junctions of the schematic
=============================

Every finger of the schematic netlist carries the drain and source areas
and perimeters, AD, AS, PD and PS, of the diffusion that the layout's MOS
primitive draws beside its gate. The primitive draws a device as one strip
of diffusion with a contact column before, between and after its gates.
The columns are source and drain in turn, with a source at the left end.
An end column reaches 0.285 µm past its gate, and an inner column is
0.28 µm wide between two gates. A finger takes an end column whole and half
of an inner one. Its perimeters count the gate edge, since the kit's models
take permod = 1 and subtract that edge themselves. ``awagm netlist`` takes
both lengths from the primitive and writes areas in µm² and perimeters in
µm, which the kit's scale of 1 µm turns into m² and m. The neuron, which
has no layout yet, gets the same figures for its devices.

The stage's fingers are listed in the table below, with the figures that
both the schematic and Magic's extraction of the layout give them.

==================  ========  ========  ========  =======  =======  =====
Fingers             W/L (µm)  AD (µm²)  AS (µm²)  PD (µm)  PS (µm)  Count
==================  ========  ========  ========  =======  =======  =====
bias                0.84/4    0.2394    0.2394    2.25     2.25     1
tail at an end      0.84/4    0.1176    0.2394    1.12     2.25     2
tail inside         0.84/4    0.1176    0.1176    1.12     1.12     2
pair at an end      5/1       0.7       1.425     5.28     10.57    4
pair inside         5/1       0.7       0.7       5.28     5.28     28
loads and mirror    1.73/2    0.2422    0.49305   2.01     4.03     6
==================  ========  ========  ========  =======  =======  =====

The extraction gives these figures to all 43 fingers. Magic names drain
and source in its own order, and at each finger with an end column it puts
that column on the source net, as the schematic does. The run was ``bash
doc/runs/junction_bandwidth.sh 7d8440e 816c047``, where commit 816c047
adds the junctions to the netlist writer and commit 7d8440e precedes it.
For each commit the script flattens ``build/gds/sigmoid_stage.gds`` with
KLayout, reads it into Magic 8.3.629 with the kit's magicrc, and writes it
with ext2spice in ngspice format with scale off. A unit test of the netlist
writer extracts the stage of the test cases the same way and compares
every finger.

The same run then ran ``signoff sim signoff/sigmoid_neuron.toml noise
--corner ff_hot --schematic --samples 0`` in a copy of each commit. The
noise bench's figures before and after the junctions are compared in the
table below.

=======================  ========  ========
Figure                   Before    After
=======================  ========  ========
bandwidth_mhz            2.8444    2.837
bandwidth_mhz_lowest     12.243    12.02
bandwidth_mhz_nominal    10.099    9.9709
bandwidth_mhz_highest    2.8444    2.837
snr_db                   40.414    40.414
snr_db_lowest            40.425    40.425
snr_db_nominal           40.42     40.42
snr_db_highest           40.414    40.414
=======================  ========  ========

The junctions lower the bandwidth by 1.8 % at the lowest setting and by
0.3 % at the highest, where the bandwidth row is judged. The SNR does not
move in the printed digits.

The run also ran the dc bench with ``--corner ff_hot,ss_cold`` in the same
way. Its figures kept every printed digit but those in the table below.

=======  =============================  ========  =========
Corner   Figure                         Before    After
=======  =============================  ========  =========
ff_hot   sigmoid_error_pct              1.2966    1.2965
ff_hot   sigmoid_error_pct_lowest       0.042415  0.042414
ff_hot   sigmoid_error_pct_highest      1.2966    1.2965
ff_hot   derivative_error_pct           6.8287    6.8293
ff_hot   derivative_error_pct_lowest    6.8287    6.8293
ff_hot   derivative_error_pct_nominal   6.4178    6.4183
ff_hot   derivative_error_pct_highest   6.2545    6.255
ff_hot   stage_gain_pct                 −0.07905  −0.078963
ff_hot   supply_ua                      17.149    17.15
ss_cold  derivative_error_pct_highest   7.5564    7.5563
ss_cold  gain_a_highest                 3.3803    3.3802
ss_cold  supply_ua                      16.808    16.862
=======  =============================  ========  =========

The supply current at ss_cold rises by 54 nA. At the top ladder steps at
ss_cold, node B rises above the well of R_AB's PMOS fingers on node A
(Design review of the plan, section 6, T4), so the likely cause is their
junction on node B, which had no area before and now conducts. No run
separated that current.

7. Run time
===========

The kit's models run in ngspice's HSPICE compatibility mode, which
``signoff`` sets for sky130. In that mode a dc sweep solves each point from
a cold start, and with ``.option noopiter`` each start goes straight to
gmin stepping. A dc sweep of 201 points then took most of a bench's time,
52 s a dc run and 64 s a noise run for 18 settings in ``.ci/run`` at commit
953ceed on two cores, whose whole run took 3820 s, 2824 s of it in the spec
check.

Two changes cut this. A mismatch sample sweeps three settings in place of
18 (section 2), and each sweep runs as the transient ramp of section 2. At
commit 83cbc06, ``.ci/run`` on a fresh clone, pinned to two cores with
``taskset -c 0,1`` and with nothing else running, took 1296 s in all. The
unit tests took 140 s, the spec check 334 s, the faults check 341 s, and
DRC, LVS and extraction 6 s, which leaves about 475 s for the installs,
the tables, the sizing, the netlists and the layouts. On eight cores
``signoff sim signoff/sigmoid_neuron.toml dc noise`` ran the 90 runs of
both benches in 49 s at commit d76a870, where ``signoff run
signoff/sigmoid_neuron.toml --only spec`` took 278 s with the dc sweeps of
commit 40888ba.

The balanced ladder has 24 settings, so that a corner run sweeps 26, and
the sizing runs the dc bench itself at the five corners and at −40 and
85 °C of the tt process (section 2). At commit 9e185bd, ``.ci/run`` on a
fresh clone, pinned to two cores with ``taskset -c 0,1`` while other runs
used the other six cores, took 2147 s in all. The tables took 677 s, the
unit tests 225 s, the spec check 466 s, the faults check 600 s and DRC,
LVS and extraction 10 s. Each fault's ``make design``, sizing runs
included, took about four minutes of the faults check. That run ended in
SIGNOFF FAIL on two rows of ``signoff/pending`` that commit 491b430 mends.
