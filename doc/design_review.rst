=========================
Design review of awagm
=========================

1. Findings
===========

The table below follows every finding of the reviews of the plan (Design
review of the plan, sections 2 and 4 to 9). These are the findings of the
first review (R1 to R10), the cases of the second review (S1 and S2), the
findings of the review of the changed plan (M1 to M5), those of the third
review, held on the sized cell on the schematic (T1 to T6), those of the
review of the centred output (P1 to P5), those of the fourth review, on the
gain range, the matching and the trim (G1 to G5 and H1 to H5, section 8),
and those of the review of the changed plan after the fourth review (Q1 to
Q4, section 9). Each row gives the failing case in brief, its severity, the
fix taken or the reason for none, the tests and runs that must cover it,
and its status. A finding is closed once all of those exist, and each open
finding is an ``awagm:review`` row of ``signoff/pending``.

The figures named as at commit 9e185bd on the schematic come from ``make
design`` and ``signoff run signoff/sigmoid_neuron.toml`` in ``.ci/run`` at
that commit, at the five corners and over 40 mismatch samples at tt. The
crossings at that commit were run on the schematic by ``bash
doc/runs/crossings.sh``, and the held steps at −40 and 85 °C a second time
by ``bash doc/runs/held_temperatures.sh`` at commit fd1d082.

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
       4.3), and the ladder's path now keeps R_AB's two devices balanced
       (case G1). At commit 9e185bd on the schematic the chosen R_AB holds
       the derivative error within 7.84 % at every corner, the most at
       ff_hot. Its flatness at the lowest gain is still over the ±2 %
       budget, an open item of the study.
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
     - A fixed ladder of at most 24 settings is swept in one ngspice
       process, its path chosen for the balance of R_AB's two devices.
     - Measure tests for an unbounded A and a narrow transition, and
       gain_ratio at every corner.
     - Closed. The ladder of 24 settings runs in one ngspice process, and
       tests/test_measure.py holds both cases. ``awagm size`` chooses the
       ladder's path for balance and runs it until every corner's R_AB is
       16 times its lowest (case G1). At commit 9e185bd on the schematic
       gain_ratio holds at every corner, with 5.30 at sf the least.
   * - R5
     - With the kit's real noise the SNR is 35.5 dB at ff_hot.
     - blocker
     - A ratioed stage-2 pair, a larger tail and more device area.
     - The noise prediction against an ngspice noise run, and snr at every
       corner.
     - Closed. tests/test_noise.py holds the prediction within 2 dB of the
       noise bench at tt (39.12 against 38.56 dB for the first cut). With
       tails of four times the area the snr row holds at every corner at
       commit 9e185bd on the schematic, with 51.97 dB at ff_hot the least.
   * - R6
     - The swing follows the load resistor's corner and leaves 0.16 V of
       headroom at ss_cold.
     - serious
     - The stage has no load resistor, and the output branch is sized with
       the whole cell.
     - The headroom check of the sizing and derivative_error at ss_cold.
     - Closed. ``awagm size`` at commit 9e185bd measures the load at each
       corner, 247.0 kΩ at tt, 284.0 kΩ at ss_cold and 209.9 kΩ at ff_hot,
       and the swing at ss_cold is 1.09 V. Its headroom check holds every
       transistor but the diodes and R_AB at every corner, the output
       mirror's legs among them, and finds the least margin at stage 1's
       tail at ss_cold, 15.0 mV. At commit 9e185bd on the schematic
       derivative_error holds at ss_cold, with 7.14 % at its highest step,
       step 10.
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
     - Open. At commit 9e185bd on the schematic, at d = 0.985 and the held
       step 13, snr_mismatch holds at 49.96 dB and derivative_mismatch
       misses at 36.4 %, with a step at the top of 1.74 % (1σ) against its
       0.1 % budget. Sizing alone cannot meet the step's budget inside the
       area row (Matching of the two stages, section 6), so
       derivative_mismatch waits for the trim issue.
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
     - Closed on the schematic. At commit 9e185bd on the schematic, at
       d = 0.985, snr_mismatch holds at 49.96 dB at mean − 3σ over 40
       samples at tt. The run of Matching of the two stages, section 4,
       gave 1.36 mV (1σ) of offset between the stages. The row stays open
       for the layout.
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
       nominal and held codes, the held code being the lowest whose A at tt
       is at least 4.4 times the lowest setting's (case G2), which the
       script takes with no search. At tt the script fails unless the
       lowest code it finds at 4.4 times is the held one.
     - tests/test_junction.py, with last-code cases about the limit, the
       deck's fingers and one ngspice run against the kit's diode equation,
       tests/test_targets.py, which ends the ladder at a share just past
       1 %, keeps it just under and fails at ladder01, and
       tests/test_measure.py and tests/test_neuron.py for the held code and
       the mismatch switch.
     - Closed. ``awagm size`` runs ``awagm.junction.shares`` on the sized
       design at all five corners, and on the balanced ladder of commit
       9e185bd it cuts no step (case G5). The run at commit 40888ba could
       not reproduce the review's 2.0 of 5 µA at ss_cold on the top code of
       the first ladder.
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
   * - G1
     - The first ladder raised VP early, so at ss_cold R_AB's PMOS was
       nearly off by step 6 and the NMOS alone set R_AB's slope, which
       moved from −28 to +11 % over VOUT1's 10 to 90 % window. gain_ratio
       was 2.63 at ss_cold and 3.15 at sf, while an ideal linear resistor at
       the same A gave 2.55 to 4.30 % of derivative error up to a ratio of
       17.
     - blocker
     - ``awagm size`` chooses the ladder's path for the balance of R_AB's
       NMOS and PMOS conductances. At each step it tries seven directions,
       from VN falling alone to VP rising alone, each as far as raises no
       limiting corner's R_AB by more than the step's rise. It takes the
       direction whose incremental R_AB is least tilted over VREF1 ±
       2.2 n·UT at those corners, the tilt being the incremental R_AB at
       the window's top less that at its bottom, over that at its centre,
       from the tables' triode grid. The ladder runs until every corner's
       R_AB is 16 times its lowest, and the dc bench confirms the path.
     - tests/test_ladder.py, with the choice of a step in both orders of
       two candidates, the tilt against a hand calculation of square-law
       devices, a climb on a made-up R_AB and the least rise, and
       gain_ratio at every corner and at the crossings.
     - Closed. At commit 9e185bd on the schematic gain_ratio is 7.59 at
       tt, 7.97 at ss_cold, 12.23 at ff_hot, 5.30 at sf and 9.20 at fs, at
       the highest steps 16, 10, 23, 12 and 19, with 5.66, 7.14, 7.84, 7.73
       and 7.21 % of derivative error there. At the crossings of that
       commit it is 12.84 with 7.24 % at ff and −40 °C with low resistors
       and capacitors, 12.25 with 7.92 % at ff and 85 °C with high ones,
       7.97 with 7.20 % at ss and −40 °C with low ones, and 7.47 with
       7.10 % at ss and 85 °C with high ones, and every row holds.
   * - G2
     - The held step, 13, was the highest passing at tt, where the
       derivative error without mismatch is 7.68 %, so it left nothing for
       mismatch. Step 12 already gave a ratio of 4.46 at 5.0 %.
     - major
     - The held step is the lowest whose A at tt is at least 4.4 times the
       lowest setting's, found by dc runs of the sized cell without
       mismatch in ``awagm size``. The dc bench at tt fails unless the held
       step is the lowest it finds at 4.4 times.
     - tests/test_measure.py, with a ratio of 4.39 and 4.41 at the
       candidate step and a held step other than the one found at tt that
       fails, tests/test_reach.py for the held steps, and
       derivative_mismatch at the held step.
     - Closed for the held step's choice. At commit 9e185bd the held step
       is 13, where A at tt is 4.67 times A at the lowest setting and the
       derivative error without mismatch is 4.45 %. derivative_mismatch
       still misses at that step, at 36.4 % (case S1).
   * - G3
     - On the balanced path the nominal setting (1.70, 0.10) was the cell's
       worst derivative point at ss_cold, 6.81 %, where (1.70, 0.05) gave
       5.5 %.
     - major
     - The nominal setting is one step from the lowest to 1.30 times the
       lowest R_AB at tt, in the direction least tilted at ss_cold.
     - tests/test_ladder.py for the nominal setting's direction,
       tests/test_targets.py for its rise at tt, and derivative_error at
       the nominal setting at every corner.
     - Closed. At commit 9e185bd the nominal setting is (1.645, 0.000),
       and on the schematic its derivative error at ss_cold is 4.29 %.
       The derivative_error row, which takes the nominal setting, holds at
       every corner.
   * - G4
     - ff_hot's highest step was the ladder's last, so the ladder's end set
       its range. stage_offset_ua printed 100 at ff_hot in every run,
       because VOUT2's lowest-gain transition leaves the sweep.
     - minor
     - The ladder reaches past every corner's highest step, and the sizing
       fails when a corner's range reaches its last step. The stage offset
       is taken at the first of the lowest, nominal and held settings whose
       fits of VOUT1 and VOUT2 stay inside the sweep at every corner.
     - tests/test_reach.py, with a range at the last step that fails the
       sizing in both orders and the offset setting, tests/test_measure.py,
       in which a corner run passing at every ladder step fails and the
       offset is taken at the sizing's setting, and stage_offset_ua at
       ff_hot.
     - Closed. At commit 9e185bd the sizing takes the offset at the
       nominal setting, and on the schematic stage_offset_ua is −0.069 µA
       at tt, −0.035 µA at ss_cold, −0.104 µA at ff_hot, −0.058 µA at sf
       and −0.083 µA at fs, so ff_hot no longer prints 100. ff_hot's range
       ends at step 23 of 24 (case Q4), and its bandwidth there, 1.06 MHz
       against a limit of at least 1 MHz, is the least of the run.
   * - G5
     - At ss_cold on step 14 of the first ladder V_B spans 0.476 to
       1.306 V, about 0.5 V above the PMOS well on node A at +5 µA, by
       calculation.
     - minor
     - The junction stop of case T4 is kept on the balanced path.
     - tests/test_targets.py, which ends the ladder at a junction share
       just past 1 %, keeps it just under and fails at ladder01, and
       tests/test_junction.py.
     - Closed. At commit 9e185bd ``awagm size`` finds at most 0.32 % of
       IIN in R_AB's junctions over the whole path of 24 steps at every
       corner, at sf, against the 1 % stop, so no step was cut.
   * - H1
     - Eight samples trimmed by the length of stage 2's load resistor to a
       step below 0.006 % still gave 7.15 to 8.71 % of derivative error at
       step 13 of the first ladder. At −40 °C the same samples at step 13
       gave 19.2 to 20.5 %, while the cell without mismatch at −40 °C of
       the tt process stops at step 9.
     - blocker
     - The held step is that of case G2, and at each temperature a sample
       is measured at that temperature's own held step, with the trim code
       found at 27 °C held (awagm architecture, section 3.4).
     - The locked row derivative_mismatch_temperature, tests/test_reach.py
       for the held steps at −40, 27 and 85 °C, and the issue on the trim
       held over temperature.
     - Open. At commit 9e185bd ``awagm size`` holds step 9 at −40 °C of the
       tt process, at 4.44 times the lowest setting's A and 2.72 % of
       derivative error without mismatch, and step 16 at 85 °C, at 4.51
       times and 3.72 %. A second run of those two corners by ``signoff
       sim``, with a configuration that adds them, gave the same steps and
       figures. No trim is held over temperature, so
       derivative_mismatch_temperature is not measured.
   * - H2
     - Over the 40 samples a ratio trim that nulls the step at 27 °C leaves
       0.263 % (1σ) at −40 °C and 0.159 % at 85 °C, which follow the
       transistor part of the step, about 16 and 10 % of it, so structure
       A with an ideal trim misses the step's budget over temperature.
     - blocker
     - The step's transistor part is sized before the trim to what the
       trim allows at the held step, near 0.8 % (1σ). The room is the
       least, over the lowest, nominal and held settings at 27, −40 and
       85 °C, of 8 % less the derivative error without mismatch (awagm
       architecture, section 3.4).
     - The residue at −40 and 85 °C in Matching of the two stages,
       derivative_mismatch_temperature, and the issue on the step's
       transistor part.
     - Open. Without mismatch at commit 9e185bd, the lowest and nominal
       settings give 3.73 and 2.88 % at 27 °C, 5.90 and 4.72 % at −40 °C,
       and 2.85 and 1.79 % at 85 °C. With the held steps of cases G2 and
       H1 the least room is 2.10 %, at the lowest setting at −40 °C. The
       transistor part is not yet sized to it.
   * - H3
     - A delvto of 1 mV moves a pfet_01v8_lvt mirror at 4 µA only 0.768
       times as much as a 1 mV gate source, so a split by gate sources
       overstates the PMOS loads and legs. Corrected, the split gives
       1.89 % against the samples' 1.74 %.
     - major
     - The split perturbs delvto, and the area costing uses each flavour's
       effective coefficient, with which structure A at a loads' gm/ID of 6
       needs 1322 µm² for 0.5 %, not 2025 µm².
     - The split against the samples' σ in Matching of the two stages, and
       the issue on the step's transistor part.
     - Open. The split of Matching of the two stages, section 5, still
       puts a 1 mV source at each gate.
   * - H4
     - Only pfet_01v8_lvt fits as B1's pair at VREF2 = 0.8 V, which raises
       the pair's part of the offset from 1.26 to about 2.3 mV against
       1.5 mV for the whole offset. Holding it needs about four times the
       pair area, about 870 µm² more. B1's outputs also hang from VDD, down
       to 0.44 V at ss_cold, where the pin table gives 0 to S.
     - major
     - Structures are costed with the pair included, and A is kept at
       areas within 25 % of B1's (awagm architecture, section 3.4).
     - The costing table of Matching of the two stages, section 6, and the
       issue on the step's transistor part.
     - Open. The costing of Matching of the two stages, section 6, leaves
       out the pairs, and the cell is not yet resized.
   * - H5
     - A pfet_01v8_lvt leg altered to 1.7473 µm has no model, one finger is
       25 % of the VOUT2 leg, and a 0.2 % step of the load resistor is
       0.16 µm of res_xhigh_po_0p69.
     - major
     - A ratio trim of VOUT2 in 0.2 % steps, a 6-bit tap of a string of
       like resistors across the top segment of VOUT2's own load (case Q1,
       awagm architecture, section 3.4).
     - The trim's own review and a bench test with a known code, which the
       issue on the tap trim of VOUT2 brings.
     - Open. No trim is designed yet.
   * - Q1
     - A current divider whose legs end on VOUT1 and VOUT2 bridges the
       outputs through 21 to 120 kΩ against 494 kΩ of loads, which cuts D
       at its peak to 4 to 20 %. At ss_cold the top of the swing, 1.09 V,
       leaves the divider no headroom.
     - blocker
     - The trim is a tap of a string of like resistors across the top
       segment of VOUT2's own load, selected by transmission gates that
       carry no DC current (awagm architecture, section 3.4).
     - The trim bench's derivative error along the whole sweep at the held
       step at the lowest, middle and highest codes, which the issue on the
       tap trim of VOUT2 brings.
     - Open. The trim is not designed.
   * - Q2
     - A share moved from VOUT2 to VOUT1 moves the step by twice the share,
       so a code of 0.2 % of stage 2's current moves it by 0.4 % of S, and
       one leg finger divided in 32 by 1.56 % of S. 32 codes of 0.2 % span
       only ±3.2 %, 2.7σ of the untrimmed step of 1.18 % (1σ).
     - major
     - The tap moves VOUT2 alone, 0.2 % of S a code, with 6 bits for
       ±6.4 %. The search ends on the nearer of the two codes around the
       null, and the bench names a sample that ends on an end code.
     - The trim bench's test with a known code and with a step beyond the
       range, which the issue on the tap trim of VOUT2 brings.
     - Open. The trim is not designed.
   * - Q3
     - At the middle code an extra stage 2 finger into VOUT1 gives it an
       eighth of stage 2's current that stage 1 does not match, which adds
       about 1.5 points of derivative error at every setting without
       mismatch and cuts the room at the held step from 4.0 to 2.5 %.
     - major
     - The tap trim leaves VOUT1 untouched, and the sizing checks that the
       middle code gives the derivative error of the untrimmed cell.
     - The derivative error at the middle code against the untrimmed
       cell's, in the runs of the issue on the tap trim of VOUT2.
     - Open. The trim is not designed.
   * - Q4
     - The balanced path already took 15 or 16 settings, ff_hot passed at
       the last, and (1.35, 0.40) still held there with 5.95 at 4.1 %, so
       a ladder of at most 16 settings could not reach past ff_hot's end.
     - minor
     - The ladder may hold up to 24 settings. Only the five corner runs
       sweep every setting, and the junction stop covers the whole ladder
       (case G5).
     - tests/test_neuron.py, which loads a ladder of 24 settings and fails
       one of 25, tests/test_reach.py, in which a corner whose range
       reaches the last step fails the sizing in both orders,
       tests/test_targets.py, which holds every corner's R_AB at the
       ladder's end at 16 times its lowest or more, and gain_ratio at every
       corner.
     - Closed. At commit 9e185bd on the schematic every corner's range
       ends inside the ladder of 24 settings. The derivative error at the
       step beyond the highest is 8.24 % at tt, 10.23 % at ss_cold, 9.49 %
       at ff_hot, 9.64 % at sf and 11.87 % at fs.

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
