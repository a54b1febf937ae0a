Design review
=============

The converter plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, worked concrete cases by hand with SKY130 values, and reported only
faults that they could show. A second reading of the plan added one more case (R1). A review of
the first converter found DR11 to DR17, a review of the drawn slice DR18 to DR25 and a review of
the planned second cut DR26 to DR31, and the table holds all of them.
Every finding below is kept with the bench or row that now covers it. Where the covering part is
not built yet, the row stands in ``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold and 1.62 V with both inputs at the top tap (1.175 V), long moderate-inversion
       loads need 1.1 to 1.4 V of source-gate voltage, so the pair and tail fall into triode and the
       gain collapses.
     - Blocks the gain, offset and decision rows at the top tap.
     - Headroom is sized first. The loads are short (0.18 um, 0.16 um since DR19) PMOS at about 0.95 V of source-gate
       voltage at ss_cold, the pair length centres the source window, and the tail runs in moderate
       inversion.
     - The sizing bench prints the four headroom terms and both margins at every corner. The
       preamp_gain and decision_time rows run at vcm 0.825 and 1.175 V at every corner. The
       crossings run outside CI (make crossings) meets the gain at ff, 1.62 V and 125 C, but
       gave 13.1 dB at the top tap at sf, 1.62 V and -40 C until the loads moved to 0.16 um
       (DR19); the run of commit d462216 gives 20.0 dB there.
   * - DR2
     - The gain formula left out the output conductances, so 22 dB on paper was 18 dB at tt and
       about 16 dB at ss_hot.
     - Blocks preamp_gain.
     - The gain is taken with gds from operating-point sweeps at ss_hot. Bleeder PMOS sources take
       three quarters of each side's current, so the diode and cross-coupled loads run at lower gm,
       and k is 0.6, below the 0.8 ceiling.
     - preamp_gain and preamp_loop_gain at every corner and both end taps. The 30-sample
       mismatch run of the preamp bench at ff_cold, outside CI (make mismatch), gives 21.3 dB
       or more and a loop gain of at most 0.58 in every sample (Crossings and mismatch runs,
       section Mismatch).
   * - DR3
     - A latch sized for speed alone has about 29 mV of offset at its input, and the plan divided
       it by a gain of 13 that the design does not have at the slow corners.
     - Blocks offset_sigma at the slow corners.
     - The latch devices are enlarged and its offset is referred through the worst-corner gain
       of 10. Budget: pair 1.7 mV, loads 2.1 mV, latch 2.5 mV, total 3.7 mV.
     - offset_sigma_bottom and offset_sigma_top, 30 samples at five corners. The latch-alone
       30-sample run at ss_hot, outside CI (make mismatch), gives 7.67 mV sigma at the latch
       input, about 0.8 mV at the slice input (Crossings and mismatch runs, section Mismatch).
   * - DR4
     - The plan's benches with the 300 MS/s stretch rows and the planted faults add to about
       235 CPU-minutes, over the 120-minute limit on a 2-core runner.
     - Blocks every landing on a 2-core runner.
     - A 180 CPU-minute cap, 300 MS/s stretch rows of the long benches only at tt, ss_cold and
       ss_hot, and short benches for the planted faults.
     - The CPU time of each bench at tt and of the whole CI run, listed in the README.
   * - DR5
     - A 100 ohm res_high_po segment cannot be 2.85 um wide, because the head resistance alone
       makes it 200 ohm and the middle tap 800 ohm.
     - Costs kickback margin and ladder accuracy.
     - Segments are 5.73 um by 0.5 um (about 101 ohm), and the tap impedance is budgeted at
       460 ohm at the high corner.
     - The kickback row, and later the model's taps from a ladder operating point at each corner.
   * - DR6
     - With nfet_01v8 (0.73 V) and pfet_01v8 (0.94 V) at ss_cold, the paper's overdrive
       (VDD - Vthn - abs(Vthp))/(1 + sqrt(beta)) is negative at 1.62 V.
     - Blocks latch_overdrive.
     - The latch NMOS are nfet_01v8_lvt at 0.4 um and the latch PMOS pfet_01v8 at minimum length.
       The sizing bench states the drain voltage at which each threshold is taken.
     - latch_overdrive at ss_cold, printed by the sizing bench at every corner.
   * - DR7
     - At ss_hot the metastable level of an undecided latch sits below mid-supply, so the decision
       time reads short for any input and the SR latch sees both inputs asserted.
     - Invalidates decision_time at the slow corners.
     - Vm is held at least 0.1 V above mid-supply by the latch's keepers, and the output
       inverters' threshold lies below Vm, so an undecided latch leaves both SR inputs high.
     - The decision bench gives no value when both outputs cross mid-supply and prints Vm from a
       0 V input held through the falling edge. The sizing bench prints Vm at every corner.
   * - DR8
     - With a loop gain near 0.6 the up and down trip points agree to solver noise, and a value
       such as -1e-4 mV is refused as negative or as lacking its unit prefix.
     - Blocks a binding row for no design reason.
     - Hysteresis is taken from a slow triangle (up trip minus down trip), and hysteresis_mv is
       listed in the bench's as_printed.
     - The preamp bench, and the tests of the trip-point measurement.
   * - DR9
     - All fifteen latches start their common-mode fall on the same edge. Through the folded
       input's gate-drain capacitance this is a common-mode kick that the dummies add to, about
       28 mV at the middle tap.
     - Can block the kickback row.
     - The kick is budgeted as common mode. Each tap carried 1 pF of MIM decoupling, twice the
       plan's figure, because the equalizing kick at the falling edge reached 7.4 mV at tt with
       0.5 pF. Since DR14 it carries five 1 pF units on a 200 ohm string.
     - The kickback row, whose bench holds the ladder, its decoupling and all 15 slices.
   * - DR10
     - A 128-cycle ramp moves 0.13 LSB a conversion, so the agreement bench spent most of its own
       0.25 LSB limit before any model error.
     - Costs margin on model_agreement.
     - The agreement bench holds the input through each conversion and feeds the model the same
       staircase with the one-cycle latency.
     - model_agreement. The model and the agreement bench are not built yet, so the row is
       pending.
   * - R1
     - Slice 11 (tap 1.075 V) sees VIN at 1.2 V, then 1.070 V one sample later. The fully steered
       cross-coupled load keeps the high output up for several nanoseconds, so the latch repeats
       the old sign. No ramp or 2 mV decision case shows it.
     - Wrong codes on PAM4 steps at every corner.
     - The preamplifier outputs are equalized by a short pulse (EQS) at the start of CLK low, from
       the clock driver. A transmission gate shorts the outputs, and two pull-downs bring the common
       mode back for the first 0.2 ns. The case failed at tt and ss_cold without the equalizer, and
       at ss_cold again with the clock driver's pulse from a kit inverter, whose hvt PMOS left EQS
       slow and short of the rail; the driver's last stage is now a pfet_01v8 inverter.
     - The decision bench's recovery case (full-scale overdrive of each sign, then 2 mV of the
       opposite sign one cycle later), with CLK and EQ from the clock driver, at every corner, as
       the project's row overdrive_recovery
       (at most 1.2 ns). The error model has no memory and does not cover this case.
   * - DR11
     - The decision bench started its clock at CLKS, after the clock driver's kit cells (nand2_2,
       clkinv_2, clkbuf_16), which took 0.45 ns at ss_hot. Timed from the CLK pin as the
       specification asks, the decision took 1.34 ns at ss_hot.
     - Misses the binding decision_time row once it is timed from the pin.
     - The decision and recovery times are taken from the rising CLK pin at mid-supply, and the
       bench prints the pin-to-CLKS delay. The clock path is our own NAND and one inverter on
       pfet_01v8 and nfet_01v8 (0.16 ns pin to CLKS at ss_hot with fifteen extracted slices' load),
       and the latch tail is 6 um wide.
     - decision_time and overdrive_recovery at every corner on the extracted slice, and the
       crossings run.
   * - DR12
     - At ff_cold the preamplifier had a gain of only 6.6 at the decision instant, so the latch's
       own offset (M13 and M14 above all) reached the input several times over: 5.45 mV at the
       bottom tap against 5 mV, and 4.94 mV at the top tap.
     - Misses offset_sigma_bottom, and leaves offset_sigma_top inside the sampling error of a
       30-sample sigma.
     - The per-group sensitivity at ff_cold was repeated first (design-failure note on the slice
       offset). M9 and M10 went from 12 to 16 units a side at 0.15 um, the pair to 30 uA a side,
       and the neutralizing dummies to nfet_01v8. We aim at 4.2 mV on the schematic.
     - offset_sigma_bottom and offset_sigma_top, 30 samples at five corners, on the extracted
       slice.
   * - DR13
     - At fs, -40 C and 1.62 V a full-scale input left 53 mV on the preamplifier outputs when EQS
       ended, and the slice gave the old sign one cycle later. The pull-downs stopped after two
       minimum inverters, which are fast at this corner.
     - Misses overdrive_recovery at a crossing inside the specification's ranges.
     - The recovery case now steps its input at the falling CLK edge. The stop delay's first PMOS
       is 0.3 um long and EQS ends through a long-PMOS stage, so both grow where PMOS is slow.
       This mended ss_cold, but fs at -40 C and 1.62 V still keeps about 25 mV and the old sign.
       The variants that mended it broke ss_hot recovery, the ss_cold offset or the ff_cold
       kickback (design-failure note on the equalizer at fs), so the crossing stays open.
     - overdrive_recovery at every corner, and the crossings run; the fs case is listed in
       signoff/pending.
   * - DR14
     - After VIN steps down by about 200 mV at a falling CLK edge, tap T8 is still about 5 mV low
       at the next rising edge at tt, and the code is one too high. All taps are pulled together,
       and the 1.6 kohm ladder with 1 pF a tap returns them in about three cycles. The kickback
       bench held its input constant, so it never saw this kick.
     - Wrong codes on the application's signal.
     - Each segment is eight parallel res_high_po units (a 200 ohm string fed by the bench), and
       each tap carries five 1 pF MIM units (three at first, then four and five as
       the drawn slice and its faster clock kicked harder). The kickback bench steps VIN by full scale at a
       falling and at a rising edge, both ways, after its held section. The 200 ohm string draws
       2 mA, so a reference of 10 ohm would compress the taps by 9%. The benches' reference
       forces each end through 10 ohm and senses it at the pin.
     - The kickback row, whose peak now includes the steps, the project's row tap_settling
       (at most 2 mV at the first rising edge after each step) at every corner, and model_sndr,
       whose taps come from the same reference.
   * - DR15
     - NBIAS fell to 0 V in power-down, and the 20 uA of IBIAS took tens of nanoseconds to
       recharge the tail gates of 15 slices, so the converter bench counted 7 to 9 cycles from PD
       falling to the first right code.
     - Wrong codes of up to 7 LSB after wake-up.
     - NBIAS stays at its operating point in power-down, and an EN switch in each preamplifier
       cuts its tail and its bleeder reference.
     - The project's row wake_cycles (at most 4 cycles) at every corner, from the converter bench.
   * - DR16
     - Routing PREP and PREN across the common-centroid pair, the loads, the equalizer and the
       latch input takes part of every margin. The first drawn slice carried 72 fF on each of
       PREP and PREN and 41 fF on each of XP and XN, and the decision took 1.44 ns at ss_hot.
     - Misses decision_time and overdrive_recovery on the extracted slice.
     - The schematic was sized with 10 fF on PREP and PREN. The layout was redrawn with the latch
       core in one block and fewer, wider M9 and M10 fingers, to shorten XP, XN, PREP and PREN.
       The equalizer halves then moved into rows of their own beside the pair (51 fF on PREP and
       PREN, 32 fF on XP and XN). The decision is met, but the recovery case (by 25 ps at ss_hot),
       the offset and the supply power are not (design-failure notes on the drawn slice's margins
       and on the bench slice loads).
     - Every row on the extracted slice.
   * - DR17
     - A clean-clone CI run took 136 CPU-minutes, with the offset bench at about 11 CPU-minutes a
       corner, before the extracted slice, the drawn checks and the faults were added.
     - Pushes CI past the 150 CPU-minute aim of this step.
     - The offset search takes nine binary steps (eight over +-32 mV since the slice was drawn), stops
       each run at 3.7 ns and uses a 20 ps step, 36% less CPU a run with the same trip points
       within 0.05 mV. The planted faults
       aim at the short preamp bench and at LVS.
     - The CPU time of each bench and of the whole CI run, in the README.
   * - DR18
     - On the extracted slice the pull-downs P8 never stop within EQS, because EQDELAY and EQLATE carry
       15 fF each behind a 0.42/0.3 um PMOS. The held common mode is dragged 0.2 to 0.3 V below its
       balance, and the ss_cold top-tap pair hands the latch 1.6 mV for 2 mV.
     - High: sets the ss_cold offset.
     - Not fixed. Three equalizer designs were run (two gated on the outputs' difference, one on their
       mean against a balance replica) and none beat the first cut on the rows (design-failure note on
       the equalizer's second cut). The decision bench now prints the held common mode against its
       balance (cm_held_error_mv) and the old sign left when EQS ends.
     - offset_sigma_top and offset_sigma_bottom at every corner; the equalizer targets stand in
       signoff/pending.
   * - DR19
     - In the kit's sf section the NMOS is the faster and the PMOS the slower device, so at sf, 1.62 V,
       -40 C the loads need the most Vsg and the top-tap pair had 66 mV and 13.1 dB.
     - High: preamp_gain and the top-tap decision fail inside the ranges.
     - Loads (P3, P4) at 0.16 um instead of 0.18 um. The pair keeps 0.11 V and the gain is 20.0 dB there
       (design-failure note on the top-tap load length). The notes and the pending list now name sf by
       its devices.
     - The sizing bench's pair_vds_top_v and pair_margin_top_v at every corner, and make crossings
       (preamp gain at sf, 1.62 V, -40 C).
   * - DR20
     - The pulse-widening stage and the first pull-down delay stage are long PMOS, so the pulse is
       shortest at fs, 1.62 V, -40 C, where the NMOS half and the pull-downs are weakest.
     - Medium: recovery fails at two crossings and misses at ss_hot.
     - Not fixed. The new EQS of the three equalizer designs ends through an NMOS-timed node (0.51 ns
       at fs, 0.70 ns at ss_hot), but with the first cut's pull-downs it gave no decision at ss_cold and
       ss_hot, so it was not taken.
     - overdrive_recovery at every corner, and the crossings; listed in signoff/pending.
   * - DR21
     - The decision bench measured only decisions that followed one of the same sign; with the other sign
       in the previous cycle the ss_hot decision took 1.155 ns, not 1.098 ns.
     - High for the main figure.
     - The decision bench has two slices whose input alternates by 2 mV about the tap, stepped at the
       falling CLK edge, and decision_time_ns is the worst of the held and alternating cases.
     - decision_time at every corner on the extracted slice (decision_held_ns and decision_alt_ns are
       printed beside it).
   * - DR22
     - CI stopped at pip on a machine whose python3 is the system's.
     - Medium.
     - make setup builds a virtual environment under build/ from the first python3 on PATH, and every
       Python step, the benches' python3 included, runs from it.
     - `.ci/run` and `make sim` on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty
       HOME.
   * - DR23
     - Every slice carried its own bleeder reference, the pull-downs run the whole pulse, and about
       190 fF switch a slice, so the converter drew 8.18 mW.
     - High: supply_power missed by 36%.
     - One PBIAS reference in the bias block for all fifteen slices (0.25 mW less). The pull-down window
       and the floorplan are open. The power bench prints the split by block.
     - supply_power and power_split_total at tt; listed in signoff/pending.
   * - DR24
     - At ss_cold EQS starts 0.76 ns after the falling pin edge and lasts 0.9 ns, which leaves the
       preamplifier 0.54 ns to amplify.
     - High.
     - Not fixed (see DR20). The decision bench prints eqs_start_ns and eqs_to_clks_ns.
     - The decision bench's timing figures; listed in signoff/pending.
   * - DR25
     - `make sim` stopped before its plot when a row missed.
     - Medium.
     - The ramp plot is drawn whenever the run left its waveforms, and only a run without them fails.
     - `make sim` on a clean clone with an empty HOME.
   * - DR26
     - A pull-down that stops on its own output's level drags every held slice, so the review asked for
       one gated on the outputs' difference.
     - High.
     - Built twice and found not to work: the gate removes the difference before the mean is back at its
       balance, so the pull-down stops too early after a full-scale cycle (design-failure note on the
       equalizer's second cut).
     - The decision bench's cm_held_error_mv and old-sign figures; listed in signoff/pending.
   * - DR27
     - 4.5 mW was out of reach of the listed changes.
     - Medium.
     - Design target 5.0 mW at tt with 160 fF switched a slice, left to the compact slice.
     - supply_power at tt and the power bench's split.
   * - DR28
     - Loads moved for headroom take Vsg from M9 and M10 as well, so their share of the latch current
       and the M13, M14 offset share change.
     - High.
     - M9 and M10 in 2.1 um fingers (67.2 um a side) with the 0.16 um loads. Their current at the
       balance is still 28% below the first cut's at ss_cold, but the bottom-tap offset is met at
       every corner (design-failure note on the M9, M10 current).
     - The sizing bench's m9_change_pct, and the offset rows; the 10% target is listed in
       signoff/pending.
   * - DR29
     - A width cap of 0.5 ns on EQS starves the latch reset and the recovery.
     - High.
     - No width cap. The three designs kept EQS at least 0.5 ns wide at ss_hot and at fs, 1.62 V, -40 C.
       The decision bench prints latch_reset_margin_ns.
     - The decision bench's timing figures and overdrive_recovery.
   * - DR30
     - One PBIAS line for fifteen slices would take tens of cycles after power-down, and the
       decision and offset benches loaded PBIAS with only part of its gates.
     - Medium.
     - The shared reference stays on in power-down, and 55 bleeder units switched against EN cancel the
       charge that the bleeders give the line when the tails are cut (design-failure note on PBIAS
       after power-down). The decision and offset benches carry the other slices' gates on NBIAS and
       PBIAS.
     - The converter bench's pbias_wake_error_mv and wake_cycles at every corner.
   * - DR31
     - At the cold 1.62 V crossings the converter keeps the previous sign near a threshold.
     - High.
     - Not fixed, with DR18 and DR20. The decision bench's alternating and full-scale cases run in make
       crossings at both taps.
     - make crossings; listed in signoff/pending.
   * - DR32
     - Fifteen slices share VIN through 50 ohm; equalizing moved it 1 to 7 mV.
     - High.
     - Fixed: output clamp on a replica VCLAMP line, weaker pull-downs, 0.15 um dummies; 80 uA
       tails on 8/1 um units restore the offsets. Worst 1.147 ns; thin sign at ff_hot top tap.
     - decision_time; offset rows in signoff/pending.
   * - DR33
     - Benches timed EQS on the kit's plain cell netlists; as laid out it is 30% wider.
     - High.
     - Own-device clock driver with junctions; 6 um reset switches let EQS end sooner. ss_cold offsets still miss.
     - Offset rows; signoff/pending.
