=====================================
sigmoid_stage, first cut of the sizes
=====================================

1. Stage
========

The cell ``sigmoid_stage`` is one differential stage of the sigmoid neuron.
Its pins are VDD, VSS, VIN, VREF, IBIAS and VOUT, in that order. The bias
diode takes the 1 µA fed into IBIAS, and the tail, four copies of its finger,
carries the tail current It. The pair compares VIN, which is V_B in the
neuron, with VREF. Each pair device has a diode-connected PMOS load, and the
mirror copies the current of the input branch into VOUT.

The devices and their sizes are listed in the table below, as the design
file held them when this note was written. The sizing has since taken the
bias device and tails to 0.84/4 µm (Pair and R_AB study, section 5). W is
the width of one finger.

=========  =============  =====  =====  ====  ===  ======  ======  =======
Device     Flavour        D      G      S     B    W (µm)  L (µm)  Fingers
=========  =============  =====  =====  ====  ===  ======  ======  =======
bias       nfet_01v8      IBIAS  IBIAS  VSS   VSS  0.42    2.00    1
tail       nfet_01v8      TAIL   IBIAS  VSS   VSS  0.42    2.00    4
input      nfet_01v8_lvt  X1     VIN    TAIL  VSS  5.00    1.00    16
reference  nfet_01v8_lvt  X2     VREF   TAIL  VSS  5.00    1.00    16
load       pfet_01v8_lvt  X1     X1     VDD   VDD  1.73    2.00    2
load_ref   pfet_01v8_lvt  X2     X2     VDD   VDD  1.73    2.00    2
mirror     pfet_01v8_lvt  VOUT   X1     VDD   VDD  1.73    2.00    2
=========  =============  =====  =====  ====  ===  ======  ======  =======

VREF is 0.80 V. The pair is nfet_01v8_lvt because the tail needs headroom at
ss_cold (section 2.2). The loads and the mirror are pfet_01v8_lvt because a
pfet_01v8 diode would leave the input device in triode at the top of the VIN
swing (section 2.3).

2. Hand calculation
===================

2.1 Currents and inversion levels
---------------------------------

The tail carries It = 4 × 1 µA = 4 µA, so each side carries 2 µA at balance
(VIN = VREF). The hand figures use UT = kT/q, a slope factor n = 1.3, and
µn·Cox = 266 µA/V² from the kit's nfet card (u0 = 0.032 m²/Vs, toxe =
4.148 nm). µp·Cox is taken as a third of it. The specific current of one
square is Ispec = 2·n·µ·Cox·UT², which is 463 nA for the nfet and 154 nA for
the pfet at 27 °C. With the inversion coefficient IC = ID/(Ispec·W/L),
gm/ID = 2/(1 + √(1 + 4·IC))/(n·UT).

The inversion levels at balance and 27 °C are given in the table below.

===================  =======  ====  =====  =====
Device               Current  W/L   IC     gm/ID
===================  =======  ====  =====  =====
pair device          2 µA     80    0.054  28.3
bias or tail finger  1 µA     0.21  10.3   7.9
load or mirror       2 µA     1.73  7.5    9.1
===================  =======  ====  =====  =====

The pair is not in weak inversion at balance, as the run of section 3.2 shows
at every corner. Its hand gm/ID is 35.4 at ss_cold (UT = 20.1 mV) and 24.0 at
ff_hot (UT = 30.9 mV), against the target of at least 20 S/A. The bias finger
has the narrowest width at the longest mirror length, so gm/ID near 8 is the
lowest that the mirror reaches at 1 µA.

2.2 Tail headroom at ss_cold
----------------------------

The tail node is lowest at VIN = VREF − 0.2 V, where the reference device
carries all of It. At ss_cold its IC is 0.18, and with the threshold of
616 mV that the run of section 3 reports, VGS ≈ Vth + n·UT·ln IC = 0.571 V.
The tail node then sits at 0.80 − 0.571 = 0.229 V. The tail's hand gm/ID at
ss_cold is 8.2, so its VDSsat ≈ 2/(gm/ID) = 243 mV and the hand margin,
VDS − VDSsat − 50 mV, is −65 mV.

These hand figures are pessimistic on both counts. The run puts the tail node
47 mV higher and the tail's 2/(gm/ID) 44 mV lower, which makes the margin
positive at every corner (section 3). The choice of VREF = 0.80 V therefore
rests on the run. The pair has 80 squares a side, 16 fingers of 5 µm at
L = 1 µm, because every doubling of its width lowers VGS by n·UT·ln 2.

2.3 Other devices
-----------------

The other devices are checked at their worst point of the sweep at ss_cold in
the table below. A load carrying It has VSG = \|Vth\| + 2/(gm/ID), with the
load threshold of 640 mV from the run and a hand gm/ID of 6.9.

=========  ==================  =========  ==============  ===========
Device     Worst point         VDS (mV)   2/(gm/ID) (mV)  Margin (mV)
=========  ==================  =========  ==============  ===========
input      VIN = VREF + 0.2 V  443        60              333
reference  VIN = VREF − 0.2 V  643        60              533
mirror     VIN = VREF + 0.2 V  800        288             462
=========  ==================  =========  ==============  ===========

The bias device and the loads are diode-connected, so VDS = VGS and their
margin is about their threshold less 50 mV. The smallest is that of the loads
at ff_hot, whose threshold the run gives as 211 mV. A load whose side is off
carries only nanoamperes and its VSG falls below threshold, so its margin is
smaller still (section 3).

A pfet_01v8 load, whose threshold is near 1.1 V at ss_cold, would need a VSG
of 1.39 V at It. X1 would fall to 0.41 V, below the tail node, and the input
device would have no VDS left at VIN = VREF + 0.2 V. The loads and the mirror
are lvt for that reason.

3. Operating points
===================

3.1 Corner sweep
----------------

The figures of this subsection were made by the run below, from the
repository root with PDK_ROOT set, with ngspice-45 on one thread. It takes
about 4 minutes.

.. code-block:: sh

   ngspice -b doc/runs/stage_first_cut.sp

For each corner the deck builds the stage with ``circbyline`` on the library
section of the corner's process, ``.lib sky130.lib.spice SECTION``, from
``$PDK_ROOT/sky130A/libs.tech/combined``.
It feeds 1 µA into IBIAS, holds VOUT at 1.0 V and sweeps VIN from 0.6 to
1.0 V in 10 mV steps. Each device quantity is read as
``@m.xNAME.msky130_fd_pr__FLAVOUR[quantity]`` and saved with ``save`` before
the sweep, because a read after a ``dc`` sweep without it returns only the
value at the last point.

The tail and pair figures are given in the table below. It and the pair's
gm/ID are taken at balance, where the input and reference devices agree to
0.1 S/A. The tail figures are at VIN = 0.6 V, where the tail node is lowest
over the sweep. Margins are VDS less the saturation voltage less 50 mV,
computed before rounding.

=======  ======  =======  ======  ========  ========  ==========  ============  ==============
Corner   T (°C)  It (µA)  Pair    Tail VDS  vdsat     Margin by   2/(gm/ID)     Margin by
                          gm/ID   (mV)      (mV)      vdsat (mV)  (mV)          2/(gm/ID) (mV)
=======  ======  =======  ======  ========  ========  ==========  ============  ==============
tt       27      3.736    27.0    343       187       106         217           75
ss_cold  −40     3.545    32.1    276       153       72          199           26
ff_hot   85      3.875    23.3    402       212       139         225           127
sf       27      3.781    27.0    367       187       129         217           99
fs       27      3.691    27.0    319       186       82          217           51
=======  ======  =======  ======  ========  ========  ==========  ============  ==============

It lies 3 to 11 % below 4 µA, because the tail works at a VDS well below the
VGS of the bias diode.

The lowest margin of every other device over the sweep, by vdsat and in mV,
is given in the table below.

=========  ===  =======  ======  ===  ===
Device     tt   ss_cold  ff_hot  sf   fs
=========  ===  =======  ======  ===  ===
bias       523  614      443     478  569
input      442  366      519     294  588
reference  619  543      697     472  766
load       209  387      41      351  63
load_ref   209  387      41      351  63
mirror     475  534      425     498  447
=========  ===  =======  ======  ===  ===

With 2/(gm/ID) in place of vdsat every margin stays positive except those of
the loads at ff_hot, −16 mV for load and −17 mV for load_ref. The loads keep
+5 mV at fs. Their worst point is the end of the sweep where their side is
off, and there a load carries 31 nA at ff_hot, under 1 % of It. At balance the
run puts the bias and tail at gm/ID 8.9 to 10.1 and the loads and mirror at
7.1 to 10.3.

Each corner takes the library section of its process, tt, ss, ff, sf or fs. In
this library the sf section has the faster nfet and the slower pfet, the
reverse of its header comment. The pair's threshold is 525 mV at sf and 577 mV
at fs, and the load's is 570 mV at sf and 257 mV at fs.

3.2 Inversion level of the pair
-------------------------------

The figures of this subsection were made by the run below, from the
repository root after ``make design``, with ngspice-45 on one thread. It
takes under a minute.

.. code-block:: sh

   ngspice -b doc/runs/pair_inversion.sp

For each corner the deck includes ``build/netlist/sigmoid_stage.spice``, one
instance a finger, feeds 1 µA into IBIAS, sets VIN = VREF = 0.80 V and holds
VOUT at 0.5 V. The pair's gm/ID at this balance point is the sum of gm over
the sum of id of the 16 input fingers. A single nfet_01v8_lvt finger of 5 µm
by 1 µm is then held at the VDS and VSB of an input finger at balance, and its
VGS is swept from the balance VGS down to 0.1 V in 1 mV steps. Its greatest
gm/ID is the weak-inversion gm/ID 1/(n·UT), and the slope factor n follows
from it with UT = kT/q at the corner's temperature.

The weak-inversion gm/ID, the pair's gm/ID at balance as a percentage of it,
and n are given in the table below. The pair's gm/ID at balance is that of the
table of section 3.1 at every corner.

=======  ==========  =========  =====
Corner   Weak gm/ID  Ratio (%)  n
=======  ==========  =========  =====
tt       31.5        85.6       1.226
ss_cold  40.4        79.4       1.231
ff_hot   26.4        88.3       1.226
sf       31.6        85.5       1.225
fs       31.5        85.8       1.228
=======  ==========  =========  =====

The greatest gm/ID lies at the low end of the sweep at every corner. The pair
is furthest from weak inversion at ss_cold, where UT is smallest. The run's n
is below the hand value of section 2.1 at every corner.

4. Left to the sizing tool
==========================

The tool replaces the hand figures of section 2 with its tables at every
corner. The hand estimate misses the tail node at ss_cold by 47 mV, so the
tables, not the weak-inversion rule, decide the headroom.

The smallest margin of the stage is that of the tail at ss_cold by
2/(gm/ID). The tail node follows VREF with a slope near 1/n, so VREF1 and
VREF2 can rise if extraction or the R_AB study needs more margin.

It comes out below N × 1 µA at every corner. The tool predicts It with the
tail at its own VDS.

The run ``bash doc/runs/finger_binning.sh`` compares one instance of four
fingers with four instances of one finger, each at 0.3 V on the bias
diode's gate. At commit f1a2199 it ran ngspice without a start-up file.
Without ``wnflag = 1``, ngspice took the bin of the four-finger instance
from its total width, and its current was 0.64 times that of the four
instances at tt. With ``wnflag = 1`` the kit still computed its corner
shift of threshold from the total width, and the ratio was 0.87 at sf and
1.14 at fs. ``awagm netlist`` therefore writes every device as one instance
a finger.

At commit 7d8440e the same script runs each deck through ``awagm.spice``,
in ngspice's HSPICE compatibility mode as sign-off runs the kit. With
``wnflag = 1`` the ratio is 1.000 at tt, 0.872 at sf and 1.138 at fs.
Without it the kit finds no model bin for the four-finger instance, and
the runs at all three corners stop with an error.

The pair's 1σ offset is 0.86 mV with the kit's nfet_01v8_lvt Avt of
5.46 mV·µm, within the 2 mV budget. The pfet_01v8_lvt Avt is 10.9 mV·µm, so
a load and the mirror, 6.9 µm² each, differ by about 5 % of current at 1σ.
That gain error reaches VOUT1 − VOUT2 at the top of the swing, and the area
of the output mirrors is left to the tool's derivative budget.

Noise, the ratioed pair of stage 2, the output load and R_AB are not part of
this cut.
