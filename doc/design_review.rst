=========================
Design review of awagm
=========================

1. Findings
===========

The table below follows every finding of the design review of the plan (R1
to R10) and every case of the second review of the plan (S1 and S2). Each
row gives the failing case in brief, its severity, the fix taken or the
reason for none, the tests and runs that must cover it, and its status. A
finding is closed once all of those exist, and each open finding is an
``awagm:review`` row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 24 24 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - An nfet_01v8 pair at VREF 0.6 V leaves the tail mirror in triode, and
       the midpoint moves by 1.4 µA at tt and 2.5 µA at ss_cold.
     - blocker
     - The stage's pair is nfet_01v8_lvt at VREF 0.80 V, chosen for the tail
       headroom at ss_cold (Stage first cut, section 2.2).
     - The stage_tail_headroom row at every corner, a sizing test that fails
       a tail below VDSsat + 50 mV, and midpoint_offset at ss_cold.
     - Closed. tests/test_operating.py fails a VDS 49 mV above VDSsat and
       passes one 51 mV above, and ``awagm size`` finds the least margin at
       stage 2's tail at ss_cold, 15.0 mV (Pair and R_AB study, section 3).
       midpoint_offset holds at ss_cold on the schematic.
   * - R2
     - With an NMOS-only R_AB the derivative error is 10.6 % at the lowest
       gain, though the sigmoid error is under 1 %.
     - blocker
     - The R_AB study takes the derivative error as its objective at both
       ends of the gain range and every corner.
     - The study's runs and the derivative_error rows.
     - Closed. The options of well, reference and balance were judged on
       the dc bench at every corner (Pair and R_AB study, sections 4.2 and
       4.3), and the chosen R_AB holds the derivative error within 7.79 %
       at every corner. Its flatness is still over the ±2 % budget, an open
       item of the study.
   * - R3
     - Eq. 8 gives a negative R_AB at 1.8 V, because the PMOS of R_AB is off
       at the lowest gain.
     - blocker
     - R_AB is the clipped sum of both devices' conductances from the tables,
       and a non-positive result stops the sizing.
     - A unit test at that case and a test of R_AB against ngspice.
     - Closed. tests/test_neuron_equations.py ends the case in the sizing's
       error and holds R_AB from the tables within 0.1 % of ngspice at tt.
       The first cut's well on VDD stopped the sizing at ss_cold, and R_AB's
       PMOS now sits in a well on node A.
   * - R4
     - A fixed high-gain setting gives R ratios of 2.92 to 7.47 across the
       corners, and a bisection inside a bench cannot run.
     - blocker
     - A fixed ladder of at most 16 settings is swept in one ngspice
       process.
     - Measure tests for an unbounded A and a narrow transition, and
       gain_ratio at every corner.
     - Closed. The ladder of 16 settings runs in one ngspice process, and
       tests/test_measure.py holds both cases. ``awagm size`` writes the
       ladder from the corners' thresholds, and gain_ratio holds at every
       corner on the schematic, with 4.39 at sf the least (Benches,
       section 5).
   * - R5
     - With the kit's real noise the SNR is 35.5 dB at ff_hot.
     - blocker
     - A ratioed stage-2 pair, a larger tail and more device area.
     - The noise prediction against an ngspice noise run, and snr at every
       corner.
     - Closed. tests/test_noise.py holds the prediction within 2 dB of the
       noise bench at tt (39.12 against 38.56 dB for the first cut). With
       tails of four times the area the snr row holds at every corner on
       the schematic, with 40.41 dB at ff_hot at the highest setting the
       least (Pair and R_AB study, section 7).
   * - R6
     - The swing follows the load resistor's corner and leaves 0.16 V of
       headroom at ss_cold.
     - serious
     - The stage has no load resistor, and the output branch is sized with
       the whole cell.
     - The headroom check of the sizing and derivative_error at ss_cold.
     - Closed. ``awagm size`` measures the load at each corner, 283.7 kΩ at
       ss_cold, and leaves the output mirror 0.51 V of margin there (Pair
       and R_AB study, section 6). derivative_error holds at ss_cold on the
       schematic with 7.79 %.
   * - R7
     - The tables' 100 mV VDS step and 0.9 V VSB limit cannot describe R_AB.
     - serious
     - A triode grid, VDS from −0.3 to +0.3 V in 10 mV steps and VSB to
       1.8 V, for all four 1.8 V flavours (gm/ID tables, section 2).
     - A table test at a negative VDS and at VSB 1.5 V.
     - Closed. The triode tests of tests/test_tables.py hold ID, gm and gds
       within 1 % of direct ngspice runs (gm/ID tables, section 5).
   * - R8
     - A stage 2 shifted the wrong way makes VOUT1 − VOUT2 negative.
     - serious
     - Stage 2's ratioed pair shifts toward higher V_B, and a negative peak
       prints 100.
     - A measure test in which a negative derivative fails.
     - Closed. tests/test_measure.py fails a derivative of the wrong sign
       in the derivative error and in the snr.
   * - R9
     - Stages that write into committed paths let the rebuilt check compare a
       file with itself.
     - serious
     - Every stage of awagm writes only under ``build/``. The committed
       netlist and bench of the stage are copies that ``make views`` makes.
     - The rebuilt check of ``signoff run``, and the two mis-sizing faults of
       the cell.
     - Open. The rebuilt check passes in every run of ``.ci/run``. The
       cell's mis-sizing faults are not written. The stage's planted
       reference mis-sizing takes the same route, a patch of the design file
       rebuilt by ``make design`` (Sigmoid stage, section 4.5).
   * - R10
     - Compare passes a NaN ratio and misreads the extracted netlist.
     - serious
     - A ratio that is not finite and positive, or an unmatched device, is a
       miss.
     - Compare tests for NaN, zero, unmatched and split devices.
     - Open. Not built.
   * - S1
     - Mismatch between the two stages can reverse the derivative, and no
       row or budget sees it.
     - serious
     - The budget of the whole cell gets terms for the offset and the gain
       mismatch between the stages, and derivative_error and snr are held at
       3σ over 40 mismatch samples.
     - The rows derivative_mismatch and snr_mismatch, and the matching
       study's recorded attempts.
     - Open. Section 2 gives the measures of one stage.
   * - S2
     - The bandwidth of VOUT1 − VOUT2 is taken where its low-frequency
       transfer from IIN is zero, so the row passes on a slow cell.
     - serious
     - At the input of the derivative peak the noise bench takes the −3 dB
       frequency of VOUT1 over IIN and of VOUT2 over IIN apart, and reports
       the lower one.
     - The noise bench, and a measure test with two outputs of known poles
       in both orders.
     - Closed. The noise bench prints bandwidth_mhz so (Benches, section
       3), and tests/test_measure.py holds the case in both orders.

2. Stage over mismatch
======================

One stage's offset and output current over 40 mismatch samples are given in
Sigmoid stage, section 4.3. With the first cut's tails, two such stages
differed in offset by √2 times the 1σ of one, 1.6 mV at 1σ and 4.8 mV at
3σ, against a ΔV of about 7.7 mV, so the derivative kept its sign at 3σ
only by that margin. The full output current varied by 5.7 % at 1σ, from
the tail mirror and the output mirror together. Two stages then differed in
gain by about 8 % at 1σ, while the derivative peak is only about 5.5 % of
the swing, so case S1 held for that first cut. With the sized design's
0.84/4 µm tails one stage gives 1.17 mV and 3.7 % at 1σ, and the case still
holds. The gain mismatch between the stages is the larger term, and the
sizing of the output mirrors and any sharing of currents between the stages
is left to the study.

3. Bandwidth at the derivative peak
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
