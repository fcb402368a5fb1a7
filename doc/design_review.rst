=========================
Design review of awagm
=========================

1. Scope
========

This table follows every finding of the design review of the plan (R1 to
R10) and every case of the second review of the plan (S1 and S2). Each row
gives the failing case in brief, its severity, the fix taken or the reason
for none, and the test or run that covers it. A row stays open until that
test or run exists, and each open row is an ``awagm:review`` row of
``signoff/pending``.

2. Findings
===========

The findings and their state are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An nfet_01v8 pair at VREF 0.6 V leaves the tail mirror in triode, and
       the midpoint moves by 1.4 µA at tt and 2.5 µA at ss_cold.
     - blocker
     - The stage's pair is nfet_01v8_lvt at VREF 0.80 V, chosen for the tail
       headroom at ss_cold (Stage first cut, section 2.2).
     - The operating points of Stage first cut, section 3, give the tail
       VDS − vdsat − 50 mV as 72 mV at ss_cold. The stage bench prints
       tail_v_min after extraction at every corner. Open: a sizing test that
       fails a tail below VDSsat + 50 mV, and midpoint_offset at ss_cold.
   * - R2
     - With an NMOS-only R_AB the derivative error is 10.6 % at the lowest
       gain, though the sigmoid error is under 1 %.
     - blocker
     - Not built yet. The R_AB study takes the derivative error as its
       objective at both ends of the gain range and every corner.
     - Open: the study's runs and the derivative_error rows.
   * - R3
     - Eq. 8 gives a negative R_AB at 1.8 V, because the PMOS of R_AB is off
       at the lowest gain.
     - blocker
     - Not built yet. R_AB is the clipped sum of both devices' conductances
       from the tables, and a non-positive result stops the sizing.
     - Open: a unit test at that case and a test of R_AB against ngspice.
   * - R4
     - A fixed high-gain setting gives R ratios of 2.92 to 7.47 across the
       corners, and a bisection inside a bench cannot run.
     - blocker
     - Not built yet. A fixed ladder of at most 16 settings is swept in one
       ngspice process.
     - Open: measure tests for an unbounded A and a narrow transition, and
       gain_ratio at every corner.
   * - R5
     - With the kit's real noise the SNR is 35.5 dB at ff_hot.
     - blocker
     - Not built yet. A ratioed stage-2 pair, a larger tail and more device
       area.
     - Open: the noise prediction against an ngspice noise run, and snr at
       every corner.
   * - R6
     - The swing follows the load resistor's corner and leaves 0.16 V of
       headroom at ss_cold.
     - serious
     - Not built yet. The stage has no load resistor, and the output branch
       is sized with the whole cell.
     - Open: the headroom check of the sizing and derivative_error at
       ss_cold.
   * - R7
     - The tables' 100 mV VDS step and 0.9 V VSB limit cannot describe R_AB.
     - serious
     - Not built yet. A triode grid for the flavours of R_AB.
     - Open: a table test at a negative VDS and at VSB 1.5 V.
   * - R8
     - A stage 2 shifted the wrong way makes VOUT1 − VOUT2 negative.
     - serious
     - Not built yet. Stage 2's ratioed pair shifts toward higher V_B, and a
       negative peak prints 100.
     - Open: a measure test in which a negative derivative fails.
   * - R9
     - Stages that write into committed paths let the rebuilt check compare a
       file with itself.
     - serious
     - Every stage of awagm writes only under ``build/``. The committed
       netlist and bench of the stage are copies that ``make views`` makes.
     - The rebuilt check of ``signoff run`` holds both copies equal to the
       built files, and it passed in every run of ``.ci/run``. Open: the two
       mis-sizing faults.
   * - R10
     - Compare passes a NaN ratio and misreads the extracted netlist.
     - serious
     - Not built yet. A ratio that is not finite and positive, or an
       unmatched device, is a miss.
     - Open: compare tests for NaN, zero, unmatched and split devices.
   * - S1
     - Mismatch between the two stages can reverse the derivative, and no
       row or budget sees it.
     - serious
     - Not built yet. The budget of the whole cell gets terms for the offset
       and the gain mismatch between the stages, and derivative_error and
       snr are held at 3σ over 40 mismatch samples.
     - The stage bench over 40 samples (section 3) gives the measures for
       one stage. Open: the rows of the whole cell over mismatch.
   * - S2
     - The bandwidth of VOUT1 − VOUT2 is taken where its low-frequency
       transfer from IIN is zero, so the row passes on a slow cell.
     - serious
     - Not built yet. At the input of the derivative peak the noise bench
       takes the −3 dB frequency of VOUT1 over IIN and of VOUT2 over IIN
       apart, and reports the lower one.
     - The run of section 4 shows the case. Open: the noise bench.

3. Stage over mismatch
======================

The stage bench was run on the extracted ``sigmoid_stage`` at tt over 40
mismatch samples with
``signoff sim signoff/sigmoid_neuron.toml stage --corner tt --samples 40``.
Its figures are given in the table below.

=================  =========  ==========  ===================
Figure             Mean       1σ          Range of 40 samples
=================  =========  ==========  ===================
offset_mv          1.36 mV    1.12 mV     −1.21 to 4.05 mV
iout_max_ua        3.97 µA    0.225 µA    3.55 to 4.56 µA
=================  =========  ==========  ===================

The offset of one stage is within the pair offset budget of 2 mV, and the
stage_offset row holds it there. Two such stages differ by 1.6 mV at 1σ and
4.8 mV at 3σ, against a ΔV of about 7.7 mV, so the derivative keeps its sign
at 3σ only by that margin. The full output current varies by 5.7 % at 1σ,
from the tail mirror and the output mirror together, which this run does
not separate. Two stages then differ
in gain by about 8 % at 1σ, while the derivative peak is only about 5.5 % of
the swing, so case S1 holds for this first cut. The gain mismatch between
the stages is the larger term, and the sizing of the output mirrors and any
sharing of currents between the stages is left to the study.

4. Bandwidth at the derivative peak
===================================

Case S2 was run with ``ngspice -b doc/runs/second_review_bandwidth.sp``
after ``make design``. Two copies of the schematic stage at tt share V_B,
stage 2's reference lies 7.7 mV higher, and each output drives 333 kΩ, with
1.0 pF on VOUT1 and 1.05 pF on VOUT2. V_B is set to the peak of
VOUT1 − VOUT2 at 0.8018 V, and the gains from V_B are given in the table
below.

=======================  ====================  ====================
Output                   Gain at 1 kHz (V/V)   −3 dB frequency
=======================  ====================  ====================
VOUT1                    7.95                  0.494 MHz
VOUT2                    7.95                  0.469 MHz
VOUT1 − VOUT2            0.00106               none up to 100 MHz
=======================  ====================  ====================

The gain of the difference rises to 0.211 at 0.48 MHz and never falls 3 dB
below its value at 1 kHz, so the bandwidth as first defined would report
more than 100 MHz for a cell whose outputs settle at under 0.5 MHz. The
lower of the two outputs' frequencies, 0.469 MHz in this run, is the figure
that the noise bench must report. The loads and the shift of this run are
chosen to show the case, not the cell's sizes.
