=============
gm/ID tables
=============

1. Description
==============

``awagm tables`` characterises the four 1.8 V flavours of the kit,
nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, at every corner of
the limits file and at that corner's temperature. Each table holds one
finger of 1 µm width at six lengths, swept over its gate, drain and body
voltages, and stores every quantity per micrometre of width. The sizing
reads the tables through ``awagm.tables.lookup`` and the inverse look-ups
``vgs_for`` and ``width_for``.

One deck covers one flavour at one corner and runs in its own folder under
``build/tables/work/``. Each deck holds 114 fingers, one for each length and
body voltage, on a common gate and drain, so that one dc sweep measures all
of them. The decks run through ``awagm.spice`` as one ngspice process a
worker, in batch mode on one thread, and the worker count is the number of
usable cores. The runner writes the start-up file ``.spiceinit`` beside each
deck with the lines that ``signoff`` writes for sky130, so that the models
are read in ngspice's HSPICE compatibility mode as sign-off reads them. The
log of each deck stays in its folder, and a deck that exits with an error,
prints an error line or leaves a raw file unwritten stops the build.
Models come from ``libs.tech/combined/sky130.lib.spice``. The table of a
flavour at a corner is written to ``build/tables/FLAVOUR/CORNER.npz``,
whole or not at all.

PMOS tables use source-referred magnitudes, so that VGS, VDS, VSB, ID and
the threshold are positive in normal operation for both types.

2. Grid
=======

The axes of the tables are given in the table below. The main grid and the
triode grid share the gate, body and length axes. pfet_01v8_lvt has no model
below 0.35 µm, so its shortest length is 0.35 µm and it has five lengths.

==============  =====================  ========  ==============================
Axis            Range                  Step      Holds
==============  =====================  ========  ==============================
VGS             0 to 1.8 V             25 mV     every quantity
VDS, main       0 to 1.8 V             100 mV    ID, gm, gds, gmb, capacitances,
                                                 threshold
VDS, triode     −0.3 to +0.3 V         10 mV     ID, gm, gds, gmb
VDS, noise      0, 0.1, 0.2, 0.3,                thermal and flicker densities
                0.9 and 1.8 V
VSB             0 to 1.8 V             100 mV    every quantity
L               0.15, 0.25, 0.5, 1,              every quantity
                2 and 4 µm
==============  =====================  ========  ==============================

The triode grid serves the devices of R_AB, whose VDS swings through zero
over the transition and whose PMOS sits up to about 1.7 V above its source
in body bias. The body axis reaches 1.8 V in 100 mV steps for all four
flavours, because the stage's pair also sits between grid points of a
coarser axis, with its source 0.275 to 0.402 V above VSS at the lowest
(Sigmoid stage, section 4.2). Noise
is taken on six drain planes only, because each noise analysis costs more
than a dc point and the densities change little with VDS in saturation.

3. Quantities
=============

The stored quantities are listed in the table below, each per micrometre of
width. The model reports gm, gds and gmb inside the series resistances of
source and drain (74.6 Ω each for a 1 µm NMOS finger and 259 Ω for a PMOS
finger). The tables divide them by 1 + (gm + gmb)·RS + gds·(RS + RD) to give
the terminal values. The correction matters in strong inversion, where
gm·RS is no longer small. Below VDS = 0 the model swaps drain and source inside, so
the triode grid turns its derivatives back into the terminals' frame.

============  ==============  ===============================================
Quantity      Unit            Source
============  ==============  ===============================================
id            A/µm            drain current, from the current of the drain
                              source
gm            S/µm            ∂ID/∂VGS at the terminals
gds           S/µm            ∂ID/∂VDS at the terminals
gmb           S/µm            ∂ID/∂VBS at the terminals
cgg           F/µm            intrinsic cgg with the three overlap
                              capacitances
cgs, cgd      F/µm            −∂QG/∂VS and −∂QG/∂VD with their overlaps
cdd           F/µm            ∂QD/∂VD with the gate overlap and the drain
                              junction
vth           V               the magnitude of the model's threshold at the bias
thermal       A²/Hz/µm        drain-current noise density less its flicker
                              part
flicker       A²/Hz/µm        flicker density of the drain current at 1 Hz
============  ==============  ===============================================

The table devices carry no diffusion areas, as the schematic's instances do
not, so the junction part of cdd is the model's default. Noise comes from one
ngspice noise analysis a bias point, with the drain current sensed into a
chain of 1 Ω transresistances, so that each device's density is its own
contribution. The lookup derives gm/ID, gm/gds and fT = gm/(2π·cgg) from the
stored quantities at the asked bias.

4. Lookup
=========

``lookup(device, corner, quantity, vgs, vds, vsb, length)`` picks the
nearest stored length, judged by the ratio of lengths, and interpolates in
VGS, VDS and VSB. ID, gm, gds, gmb and the noise densities are interpolated
as logarithms over VGS and VSB wherever both neighbours are positive,
because they change by decades over those axes in weak inversion. Over VDS
every quantity is interpolated linearly, since the current grows in
proportion to VDS from zero. The other quantities are interpolated linearly
on every axis.

ID, gm, gds, gmb and the ratios made of them come from the triode grid for
VDS below 0.3 V and from the main grid above. The capacitances and the
threshold come from the main grid only, so a negative VDS is outside their
grid. A point outside a grid raises ``OutsideGrid`` with the device, corner,
quantity and point in its message. gm/ID is refused at VDS = 0 and wherever
the drain current is not positive, because only junction leakage flows
there.

``vgs_for`` returns the gate voltage at which a device reaches a gm/ID,
on the falling side above the peak of gm/ID, and refuses a gm/ID that the
device does not reach at that bias. ``width_for`` returns the width in
micrometres that carries a drain current at a bias.

5. Agreement with direct runs
=============================

The lookup was compared with direct ngspice runs of one finger at the same
bias, by ``build/venv/bin/python doc/runs/tables_agreement.py`` on the
tables of commit 133f88e. The derivatives of the direct runs are central
differences of the drain current over 0.1 mV. The ratios of lookup to
direct run are given in the table below. The first four points lie between
grid points in VGS, VDS and VSB, and the last four lie on the triode grid.

==============  =======  =======  =====  ====  ======  ======  ======  ======
Flavour         VGS (V)  VDS (V)  VSB    L     ID      gm      gds     gmb
==============  =======  =======  =====  ====  ======  ======  ======  ======
nfet_01v8       0.5125   0.85     0.45   1     0.9974  0.9958  0.9961  0.9963
nfet_01v8_lvt   0.3625   0.85     0.45   1     1.0001  0.9990  0.9982  0.9994
pfet_01v8       0.8875   0.75     0.25   2     1.0014  1.0030  0.9939  1.0033
pfet_01v8_lvt   0.5125   0.75     0.25   2     0.9956  0.9925  0.9950  0.9923
nfet_01v8_lvt   0.9125   −0.125   0.8    1     1.0005  0.9998  0.9996  1.0000
nfet_01v8_lvt   0.9125   0.055    1.5    1     0.9967  0.9988  0.9973  0.9987
pfet_01v8_lvt   0.8125   −0.085   1.0    4     1.0017  0.9997  0.9989  0.9992
pfet_01v8_lvt   0.8125   0.125    1.5    4     0.9949  0.9928  1.0007  0.9924
==============  =======  =======  =====  ====  ======  ======  ======  ======

The capacitances were compared with the imaginary parts of ac currents at
100 kHz, and the noise densities with a noise run of one finger, at
VGS 0.7 V, VDS 0.9 V, VSB 0.3 V and L 1 µm. The ratios are given in the
table below.

==============  ======  ======  ======  ======  =======  =======
Flavour         cgg     cgs     cgd     cdd     thermal  flicker
==============  ======  ======  ======  ======  =======  =======
nfet_01v8_lvt   1.0024  1.0032  0.9993  0.9998  1.0000   1.0000
pfet_01v8       1.0000  1.0000  1.0000  1.0000  1.0000   1.0000
==============  ======  ======  ======  ======  =======  =======

The unit tests in ``tests/test_tables.py`` hold the first table within 1 %
and the second within 2 %. They also hold the drain current 5 mV above
VDS = 0 within 1 % of a direct run, where a logarithmic blend between the
leakage at VDS = 0 and the first triode step read it decades low. They also hold the weak-inversion gm/ID within
3 % of 1/(n·UT), with n taken from the table's own subthreshold slope, at
tt, ss_cold and ff_hot.

6. Build time
=============

The build time of the whole set is given in the table below. It was
measured in the clean-clone run of ``.ci/run`` on commit 680ef09, pinned to
two cores with ``taskset -c 0,1``, from the line that ``awagm tables``
prints at its end. A point is the operating point of one finger in a dc
sweep or a noise analysis.

==========================  ==============================================
Figure                      Value
==========================  ==============================================
Decks                       20, four flavours at five corners
Points                      13,717,430
Build time                  242.8 s, within the 10 minutes allowed
Cores                       2
Points per second           56,500
Time a deck                 24.3 s of one core on average
==========================  ==============================================

7. Charts
=========

``awagm plots`` draws one chart a flavour from the tables into
``build/plots/``, for the shortest length, 1 µm and 4 µm at tt, ss_cold and
ff_hot, at VDS 0.9 V and VSB 0. Each curve starts at the peak of gm/ID,
because below it leakage sets the current. The charts below are drawn by
``make design`` and are not committed.

.. figure:: ../build/plots/nfet_01v8.png

   nfet_01v8, drawn by ``awagm plots`` from the tables of the run of
   section 6.

.. figure:: ../build/plots/nfet_01v8_lvt.png

   nfet_01v8_lvt, drawn by ``awagm plots`` from the tables of the run of
   section 6.

.. figure:: ../build/plots/pfet_01v8.png

   pfet_01v8, drawn by ``awagm plots`` from the tables of the run of
   section 6.

.. figure:: ../build/plots/pfet_01v8_lvt.png

   pfet_01v8_lvt, drawn by ``awagm plots`` from the tables of the run of
   section 6.

8. Limits
=========

The tables describe a finger of 1 µm width. The kit bins its models by
width and shifts the threshold with width, so a finger of another width
carries a different current per micrometre. The run
``doc/runs/finger_width.sp`` gives, at tt, the ratios in the table below
against the 1 µm finger.

================================================  =========  =========
Finger                                            Width      Ratio
================================================  =========  =========
nfet_01v8_lvt, L 1 µm, VGS 0.40 V, VDS 0.9 V      0.42 µm    1.570
nfet_01v8_lvt, L 1 µm, VGS 0.40 V, VDS 0.9 V      5 µm       1.393
pfet_01v8_lvt, L 2 µm, VGS 0.50 V, VDS 0.9 V      2 µm       0.888
pfet_01v8_lvt, L 2 µm, VGS 0.50 V, VDS 0.9 V      5 µm       0.689
================================================  =========  =========

A sizing that trusts the tables therefore draws its fingers 1 µm wide, or
corrects for the width. The stage's first cut uses fingers of 5, 1.73 and
0.42 µm, so its devices are not described by these tables within the
figures of section 5.

The gm/ID of pfet_01v8 at 0.15 µm has a second hump near VGS 0.8 V at tt,
so it does not fall monotonically with VGS. ``vgs_for`` then returns the
first crossing above the peak.
