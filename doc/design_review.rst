=========================
Design review of awagm
=========================

1. Findings
===========

The table below follows every finding of the reviews of the plan (Design
review of the plan, sections 2 and 4 to 7). These are the findings of the
first review (R1 to R10), the cases of the second review (S1 and S2), the
findings of the review of the changed plan (M1 to M5), those of the third
review, held on the sized cell on the schematic (T1 to T6), and those of the
review of the centred output (P1 to P5). Each row gives the failing case in
brief, its severity, the fix taken or the reason for none, the tests and
runs that must cover it, and its status. A finding is closed once all of
those exist, and each open finding is an ``awagm:review`` row of
``signoff/pending``.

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
       passes one 51 mV above. ``awagm size`` at commit 40888ba finds the
       least margin at stage 1's tail at ss_cold, 15.0 mV, with a branch at
       99 % of its tail. midpoint_offset holds at ss_cold on the schematic.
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
     - blocker
     - The specification gained derivative_mismatch and snr_mismatch, held
       at 3σ over 40 mismatch samples, and the budgets gained the offset
       between the stages and the step at the top of the input range (awagm
       architecture, section 3.3). The cell takes the centred output at d
       near 1.0, and the dc bench prints stage_offset_ua, step_top_pct and
       stage_gain_pct.
     - The rows derivative_mismatch and snr_mismatch, the attempts of
       Matching of the two stages, section 7, and the trim issue.
     - Open. On the schematic at d = 0.985 snr_mismatch holds at 49.9 dB
       and derivative_mismatch misses at 36.2 %, with a step at the top of
       1.74 % (1σ) against its 0.1 % budget (Matching of the two stages,
       section 4). Sizing alone cannot meet the step's budget inside the
       area row (same note, section 6), so derivative_mismatch waits for
       the trim issue.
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
   * - M1
     - The dc bench printed derivative_error_pct once for each of three gain
       settings, and ``signoff`` refuses a sampled row whose figure is
       printed more than once, so both mismatch rows would fail in every
       run.
     - blocker
     - Each figure is printed once a run, the largest error or the least
       SNR over the lowest, nominal and highest settings. Each setting's
       value goes under a name of its own, and the script stops on a figure
       named twice.
     - tests/test_measure.py, whose bench runs fail a figure line printed
       twice and hold the set of names printed, and the rows
       derivative_mismatch and snr_mismatch over 40 samples.
     - Closed. Both rows are measured over 40 samples at tt in every
       ``signoff run`` (Benches of the neuron, section 5).
   * - M2
     - A budget of 2 mV (1σ) a pair allows 8.5 mV between the stages at 3σ,
       more than the step ΔV of about 8 mV, and costs 12.4 dB of SNR at
       mean − 3σ.
     - serious
     - The budget is set on the offset between the stages, at most 1.5 mV
       (1σ) with the centred output at d near 1.0 (awagm architecture,
       section 3.3).
     - snr_mismatch, and the stage_offset row held to the new budget.
     - Open. The stage_offset row still holds three times the first cut's
       2 mV a pair. The centred cell's offset between the stages over 40
       samples is given in Matching of the two stages, section 4.
   * - M3
     - With 0.2 % of gain and 3 mV of offset between the stages at 3σ, an
       ideal cell gives 6.3 % of derivative error at mean + 3σ, which leaves
       1.7 % of the 8 % for pair shape, flatness and compression.
     - serious
     - Matching has a line of its own in the derivative budget, 2.3 % for
       the step at the top and the offset's change of d, beside 3 % for pair
       shape, flatness and compression (awagm architecture, section 3.3).
     - derivative_mismatch, and the choice of d in Matching of the two
       stages, section 3.
     - Closed. The split stands in the plan, and derivative_mismatch judges
       the total over 40 samples. Whether the cell meets it is case S1.
   * - M4
     - A d moved from 0.2 to 0.3 after the sizing raises the shift term from
       4.3 to 6.0 % and leaves the SNR sizing 2.7 dB too generous, and a
       trim's pins would reach every view with no review held.
     - serious
     - The sizing takes d as an input, the design's step, and gives both
       pairs the ratio of whole fingers nearest it. The matching chose d
       before the cell was sized at it, and the trim's review comes before
       its design.
     - tests/test_targets.py, which holds the ratio taken against every
       other within the pair's finger spread, the choice of d in Matching of
       the two stages, section 3, and the trim issue for the trim's review.
     - Closed. The design is sized at the chosen d, and the trim issue
       holds the trim's review before its design.
   * - M5
     - The kit draws each device's mismatch by 1/√(W·L) with no position
       term, so an interleaved array of the first-cut devices still gives
       about 8 % (1σ) of gain difference. Counted as an attempt, it would
       let both rows be called out of reach.
     - serious
     - Only a device shared by both stages, devices sized by Pelgrom's law,
       or a trim counts as an attempt. The common-centroid array is still
       drawn, against gradients on silicon.
     - The attempts of Matching of the two stages, section 7, and the pair
       array issue for the array.
     - Closed. The attempts record counts those kinds only, and the pair
       array issue draws the array.
   * - T1
     - The gain difference between the stages must stay within about
       ±0.13 % at 3σ. Sizing inside 2,500 µm² reaches about 0.56 % (1σ),
       and a current trim found at 27 °C leaves about 0.7 % (1σ) at −40 °C.
       stage_gain_pct read the lowest gain's plateaus, which lie outside the
       sweep.
     - blocker
     - The centred output comes first, and a trim found at 27 °C and held
       over temperature carries the rest. Strong-inversion gain devices did
       not fit the headroom (case P1). The dc bench takes the step of D and
       the gain difference from the sweep ends at the highest code, or at
       the held code in a sample, as step_top_pct and stage_gain_pct.
     - tests/test_measure.py, with hand cases of both figures in both
       senses and bench cases that take them at the highest or the held
       code, and the trim issue for the trim and its held-code runs at −40,
       27 and 85 °C.
     - Open. The measurement is built, and the trim is the trim issue's.
   * - T2
     - An offset between the stages of 1.25 mV (1σ) at d = 0.208 moves the
       derivative peak by about 1.5 dB per σ, so snr_mismatch fails near
       36.3 dB at mean − 3σ with no gain difference.
     - blocker
     - The centred output at d near 1.0 makes the same offset a small part
       of d, and the offset moves VOUT1 and D together. The dc bench prints
       the offset of the centred output as stage_offset_ua.
     - snr_mismatch, and tests/test_measure.py, which recovers a known
       offset between the stages of the centred output in both senses.
     - Closed on the schematic. At d = 0.985 snr_mismatch holds at 49.9 dB
       at mean − 3σ over 40 samples at tt, with 1.36 mV (1σ) of offset
       between the stages (Matching of the two stages, section 4). The row
       stays open for the layout.
   * - T3
     - Measured with no shift, as the derivative error is defined, an exact
       forward difference costs 4.10 % at d = 0.208 and 8.06 % at 0.4, so a
       correct circuit with d of 0.4 or more fails the row.
     - major
     - The definition stays, and the centred output removes the side step.
       VOUT1 takes a half leg of each stage and VOUT2 a full leg of stage 2.
       Stage 1's pair input is the wide side and stage 2's the narrow side,
       so that d = 2 ln(wide/narrow).
     - tests/test_neuron.py and tests/test_operating.py, which hold the
       legs, the pairs ratioed in opposite senses and VOUT1 as the mean of
       both stages, tests/test_neuron_equations.py for the centred peak and
       shape error against a direct fit, and derivative_error at every
       corner.
     - Closed. The centred cell's derivative error at every corner is given
       in Benches of the neuron, section 5.
   * - T4
     - One ladder code is a different gain at each corner. At ss_cold on
       ladder16 at +5 µA node B sits 0.486 V above the well of R_AB's PMOS,
       whose junction carries 2.0 of the 5 µA.
     - major
     - ``awagm size`` ends the ladder below the code at which any corner's
       R_AB junctions carry more than 1 % of IIN at ±5 µA. The benches read
       the kit's mismatch switch, and a sample sweeps only the lowest,
       nominal and held codes, the held code being the highest found at tt,
       which the script takes with no search. At tt the script fails unless
       the highest code it finds is the held one.
     - tests/test_junction.py, with last-code cases about the limit, the
       deck's fingers and one ngspice run against the kit's diode equation,
       tests/test_targets.py, which ends the ladder at a share just past
       1 %, keeps it just under and fails at ladder01, and
       tests/test_measure.py and tests/test_neuron.py for the held code and
       the mismatch switch.
     - Closed. ``awagm size`` at commit 40888ba ran
       ``awagm.junction.shares`` on the sized design at all five corners and
       found at most 0.011 % of IIN in the
       junctions, at sf on ladder16, so the ladder keeps all 16 codes. This
       project's run could not reproduce the review's 2.0 of 5 µA at
       ss_cold on the top code.
   * - T5
     - Every finger of the schematic netlist had AD, AS, PD and PS of zero,
       so the schematic had no junction capacitance, though node IIN sets
       the bandwidth.
     - minor
     - The netlist writer gives each finger the drain and source areas and
       perimeters that the layout's MOS primitive draws.
     - tests/test_netlist.py, which holds each finger's figures against the
       primitive's diffusion and against Magic's extraction of the stage,
       and the noise bench before and after.
     - Closed. The extraction gives every finger of the stage the
       schematic's figures, and the bandwidth before and after is compared
       in Benches of the neuron, section 6.
   * - T6
     - With stage 1's output resistor 10 % long at tt, the bench took the
       SNR at the largest D, on the plateau step, and printed 45.93 dB
       against 40.62 dB for the matched cell. snr_mismatch then rewarded
       samples whose stage 1 has the higher gain.
     - major
     - The noise bench takes D and the noise at the input where VOUT1
       crosses the middle of its swing, the centred difference's peak. The
       script finds that crossing in the dc sweep and stops when the deck's
       input or D differs from it.
     - tests/test_measure.py, with mid-crossing cases, a plateau step larger
       than the peak in both senses, and a peak at the largest D that must
       fail.
     - Closed. The deck and the script take the same crossing, and the
       tests hold each case.
   * - P1
     - Strong-inversion pfet_01v8 loads need VSG of 1.51 V at tt and 1.57 V
       at ss_cold at half the tail, which leaves the nfet_01v8_lvt pair 16
       to 18 mV of VDS, so the stage no longer switches.
     - blocker
     - The stage keeps nfet_01v8_lvt pairs and pfet_01v8_lvt loads at gm/ID
       8. The turned-over stage was costed but not built (Matching of the
       two stages, section 6). The sizing holds the whole stack at every
       corner over V_B = VREF2 ± 4.6 n·UT, where a branch carries 99 % of
       its tail, with each leg at the top of its swing and the diodes left
       out.
     - tests/test_operating.py, which fails a VDS just short and passes one
       just clear, leaves the diodes out, and clears the first-cut cell at
       ss_cold with a tail the tightest, and the stage_tail_headroom row.
     - Closed. ``awagm size`` holds the sized design at every corner, with
       the least margin at stage 1's tail at ss_cold.
   * - P2
     - VOUT1 is the mean of both stages, so a stage 1 input at twice its
       width moves I0 by only 0.43 to 0.52 µA in the review's model, and the
       planted midpoint fault no longer fails its row.
     - blocker
     - The caught fault cuts one input device of stage 1 to an eighth of its
       width, which moves I0 by 1.26 to 1.52 µA and turns D negative. The
       twice-width patch stays as a case, listed as a miss with its figures
       (awagm architecture, section 11).
     - The missized_input faults of the faults check, which the trim issue
       writes.
     - Open. The faults are not written.
   * - P3
     - The printed derivative error is the worst of three settings, and at
       the lowest gain the sweep spans only ±3.0 to ±4.1 n·UT, where the
       ideal centred error is 2.2 % at d = 1.0 and 5.1 % at 1.5. The
       plan took that term at high gain and the centred peak at twice its
       size.
     - major
     - The ideal term is budgeted at the lowest gain, d is chosen near 1.0,
       and the offset budget is 1.5 mV (1σ). The sizing reports the ideal
       centred shape error at each corner's lowest-gain span, and its noise
       prediction takes the peak at VREF2 as (S/2)·tanh(d/4).
     - tests/test_neuron_equations.py for the centred peak and the shape
       error at the lowest gain's spans, tests/test_noise.py, which holds
       the prediction of the centred first-cut sizes within 2 dB of a noise
       bench case at tt, and derivative_error at the lowest gain at every
       corner.
     - Closed. The centred cell's derivative error at the lowest gain at
       every corner is given in Benches of the neuron, section 5.
   * - P4
     - The step at the top needs 0.3 % of S at 3σ, while gain devices of the
       planned area give about 1.56 %. A gate-voltage trim scales with gm/ID
       over temperature and leaves 14 to 17 % of the resistor part at −40
       and 85 °C.
     - major
     - The trim is certain, a ratio trim of stage 2's VOUT2 leg or of
       resistor segments, with the transistor part made small by sizing
       (awagm architecture, section 3.4). The area that the gain devices
       would need is costed in Matching of the two stages, section 6.
     - The trim issue, with the trim's review and the mismatch rows measured
       with its code held over temperature.
     - Open. No trim is designed yet.
   * - P5
     - On the kit's mismatch models a ``reset`` inside a sample runs at
       27 °C although −40 °C was set, and restores every altered source, so
       the trim code is lost.
     - major
     - The temperature is changed with ``option temp`` alone, no ``reset``
       is used within a sample, and the 27 °C run is repeated last, failing
       the sample when the two differ (awagm architecture, section 3.4).
     - The held-code bench's own test with a known code, which the trim
       issue brings.
     - Open. The benches use no ``reset`` and run each corner at its own
       temperature, and the bench over temperature comes with the trim.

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
