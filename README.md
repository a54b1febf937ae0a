# Saarl

Saarl is a 4-bit, 250 MS/s flash ADC in SKY130 for the PAM4 slicer of an optical-link receiver, built at transistor level. Fifteen preamplifier-latch comparator slices compare a 0.8 to 1.2 V input with the taps of a res_high_po ladder. Each slice drives an SR latch, and a bubble-correcting encoder of sky130_fd_sc_hd cells feeds a 4-bit output register. The comparator carries the preamplifier with a cross-coupled load and half-width neutralizing dummies of Zheng and Fan (A novel method of optimizing latch comparators), and its latch is sized by their delay model with beta and the overdrive recomputed at ss_cold.

```
 VIN --50R--+----------------------------------------+
            |                                        |
 VREFP --+  +-> slice 15 (T15) -> SR 15 --+          |
         R                                |          |
        T15 ...                       thermometer    |
         R                                |          |
        T1 ---> slice 1 (T1) --> SR 1 ----+--> encoder --> D[3:0]
         R           ^    ^  ^                  ^  ^
 VREFN --+           |    |  |                  |  RST_N
 IBIAS --> bias -----+ NBIAS |                  |
 CLK ----> clkdrv ---- CLKS, EQS (slices) -- CLKR (register)
 PD -----> bias, clkdrv
```

## Results

Every figure below is from the CI run of commit 1b53c94 on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin, exit 0). Its `make test` ends SIGNOFF OPEN for `signoff/saarl.toml`, with every failed row on the pending list, and SIGNOFF PASS for `signoff/saarl_slice.toml`. It took 325 CPU-minutes (19160 s user and 325 s system), 51 minutes on 8 cores. Hand runs of the same cells before that commit (`signoff sim signoff/saarl.toml BENCH`, 2026-12-27) gave the same decision, recovery, offset, preamplifier and converter figures. The slice is simulated from its extracted layout (capacitance-only extraction by Magic) in the converter, decision, offset, kickback, model, agreement and power benches. The preamplifier bench and the sizing bench stay on the schematic, and the preamplifier bench carries the extracted wiring of PREP and PREN (56.4 fF on each, 13.6 fF of it between them). Worst means the worst value over the corners and conditions that the row names. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C, high passives) and ff_cold and ff_hot (1.98 V, -40 and 125 C, low passives).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Codes in a 128-cycle ramp, tt and every corner | at least 16 | 16 | all five corners | extracted slice | met |
| Code reversals in the ramp, tt and every corner | 0 | 0 | all five corners | extracted slice | met |
| Supply power, 250 MS/s, ladder excluded | at most 6 mW | 8.83 mW | tt | extracted slice | **not met** |
| Decision time from the CLK pin, 2 mV, held and alternating, on the converter's shared 50 ohm input | at most 1.2 ns | 1.147 ns | ss_hot, top tap, alternating | extracted slice | met |
| Offset sigma, bottom tap (30 samples) | at most 5 mV | 4.13 mV | ss_cold | extracted slice | met (2.52 to 3.46 mV at the other corners) |
| Offset sigma, top tap (30 samples) | at most 5 mV | 4.68 mV | ss_cold | extracted slice | met (3.16 to 4.03 mV at the other corners) |
| Preamplifier DC gain | at least 20 dB | 24.8 dB | ss_cold, vcm 1.175 V | schematic | met |
| Preamplifier hysteresis | at most 1 mV | 0.17 mV | ss_hot, vcm 0.825 V | schematic | met |
| Loop gain of the cross-coupled load | below 1 | 0.38 | ss_cold, vcm 0.825 V | schematic | met |
| Kickback at a ladder tap, full-scale steps included | at most 10 mV | 4.21 mV | ff_cold, vin 0.8125 V | extracted slice | met |
| Latch overdrive, ss_cold | above 0 V | 0.132 V | ss_cold | schematic | met |
| Model SNDR, 10.01 MHz full-scale sine, two mismatch samples at each corner | at least 22 dB | 24.82 dB | ss_cold, sample 1 | model | met |
| Model transition levels against the transistors | at most 0.25 LSB | 0 LSB | tt | model and extracted slice | met |
| Encoder bench, failed checks | 0 | 0 of 3076 | | RTL | met |
| Unknown outputs after reset | 0 | 0 | | RTL and cell netlist | met |
| Routing violations of the encoder | 0 | 0 | | routed flow | met |
| Setup slack, 5% derate | at least 0 ns | 1.573 ns | slow corner | routed flow | met |
| Hold slack, 5% derate | at least 0 ns | 0.919 ns | fast corner | routed flow | met |
| Recovery after full scale, on the converter's shared 50 ohm input (project row) | at most 1.2 ns | 1.228 ns | ss_hot, bottom tap (0.54 to 1.00 ns at the other corners) | extracted slice | **not met** |
| Tap settling after a full-scale step (project row) | at most 2 mV | 1.62 mV | ss_cold | extracted slice | met |
| Wake-up after power-down (project row) | at most 4 cycles | 3 | every corner | extracted slice | met |
| Supply power of the power bench, all blocks (project row) | at most 6 mW | 8.87 mW | tt | extracted slice | **not met** |

All five planted faults are caught: the cross-coupled load of 8 units against 5 diode units by preamp_loop_gain and by preamp_hysteresis, the bubble correction dropped on tap 1 by logic_bench, every slice wired one tap low by model_agreement, and the latch PMOS drawn with swapped connections by LVS.

Fifteen slices share the VIN pin through its 50 ohm source, and each equalizing pulse drags every slice's output common mode below its balance; as it climbs back through the amplifying window it reaches VIN through the input pairs' and dummies' overlap. Three parts of each preamplifier hold that error down: a clamp of three 4 um PMOS fingers from the high output to the low one, gated by VCLAMP, which the bias block sets one subthreshold PMOS Vsg below a replica of the loads' balance, so a full-scale input's high output stops 0.3 to 0.4 V above the balance; pull-downs P8 of 0.6/0.6 um, the weakest tried that still erases a 1.2 V input at a 1.0 V tap at ss_cold; and neutralizing dummies of 0.15 um, whose channel no longer couples the common mode onto VIN at the top tap when they invert there. Each tail carries 80 uA (40 uA a side) from eight mirror units of 8/1 um, against the same 5 uA of load current, because the weaker pull-downs leave M9 and M10 less current at the decision and the offset needed more preamplifier gm; the longer unit keeps the bottom-tap tails from losing their current to channel-length modulation. On the decision bench (hand run on 2026-12-27) the pin sits 0.8 to 1.9 mV off its source at the CLK edge, every 2 mV case is decided right at the five corners, the worst in 1.147 ns (ss_hot), and the recovery case misses only at ss_hot (1.228 ns). At ff_hot, top tap, the preamplifier hands the latch almost nothing at the CLKS edge and the sign is won after it, so the margin there is thin (design-failure notes on the converter input kick and on the preamplifier's tail current). Every row and target that is not met is listed with its reason in `signoff/pending`, which `make test` prints. Note that signoff 1.6c labels the converter configuration's figures "on the schematic" although it simulates the slice from its layout, which is listed in `signoff/pending` as a tool row.

The runs outside CI are recorded in `doc/crossings.md`. The crossings were last run in full on commit d462216, with the cells of that commit (the clock driver's kit cells from the kit's plain netlists, 3 um reset switches, no output clamp). The decision bench, the whole converter fed through its 50 ohm input, was rerun at all eight crossings on the present cells (`signoff sim design/crossings.toml decision`, hand run on 2026-12-27): every 2 mV case is decided right within 1.11 ns, and ss, 1.98 V, -40 C within 0.63 ns. At sf, 1.62 V, -40 C, top tap, the preamplifier hands the latch only 0.20 mV at the CLKS edge (VIN 1.7 mV off its source), so the margin there is thin (preamp_output_at_decision in `signoff/pending`). The recovery case still keeps the old sign at fs, 1.62 V, -40 C (crossing_fs_cold_recovery). The 30-sample mismatch runs of commit d462216 meet every row.

The datasheet is `doc/datasheet.md`, with its plots drawn from the CI run of commit 1b53c94, and the design review table is `doc/design_review.rst`.

## Drawn slice

One comparator slice is drawn in Magic from the kit's device generators by `layout/saarl_slice.tcl`, which `make layout` runs into `build/layout/saarl_slice.gds`. Its sign-off configuration, `signoff/saarl_slice.toml`, checks it alone at the five corners, and `signoff/saarl.toml` simulates its extracted netlist in every converter bench that holds the slice.

- The input pair is two rows of ABBA fingers between shorted dummies, with each neutralizing device beyond the dummies on the side of its own input's trunk, so that its gate pads, which alternate above and below its 0.15 um fingers, reach that trunk on both sides without crossing the other input's track. The diode and cross-coupled loads share one row, with the cross fingers spread evenly and the PREN side a mirror of the PREP side, and the latch input devices alternate in two rows of eight fingers of 8.4 um. The slice carries no bleeder reference of its own and takes PBIAS at a pin.
- PREP, PREN, XP and XN have their own vertical trunks, mirrored about the slice axis, and CLK runs on the axis.
- The equalizer's NMOS and PMOS halves, and the output clamp, are rows of three fingers (PREP PREN PREP PREN) of their own beside the pair, so PREP and PREN leave them on short tracks; VCLAMP reaches the clamp's gates on a met3 trunk at each side.
- The cells carry no wire loads, since the extracted netlist carries the wiring.

| Check (`signoff run signoff/saarl_slice.toml`, CI run of commit 1b53c94, SIGNOFF PASS) | Result |
|---|---|
| DRC, KLayout deck and Magic | 0 errors |
| LVS | match, ports in the order of the cell |
| Area | 3002.1 um2 (at most 4000, a project budget) |
| Decision time at 2 mV of each sign, extracted slice alone with its SR latches, clocked from the slice's own CLK pin | 0.38 ns (ff_cold) to 0.92 ns (ss_hot), met |
| Planted fault (xm11 drawn with the connections of xm12) | caught by LVS |

![Drawn slice](doc/img/saarl_slice_layout.png)

The plot is drawn from the GDS of the present layout script, with the output clamp, by `layout/plot_layout.py` (`make layout-png`).

## Encoder

The encoder (`rtl/saarl_encoder.sv`) replaces each tap by the majority of itself and its two neighbours, turns the corrected thermometer code into binary and registers it, with an asynchronous reset on RST_N. `rtl/synth.tcl` maps it to sky130_fd_sc_hd cells, and that netlist is both simulated in the converter bench and placed and routed by the flow bench. Three command benches in `signoff/saarl.toml` check the encoder. No SPICE corner bears on them, so each runs once.

| Bench | What it runs | Figures | CPU |
|---|---|---|---|
| logic | `rtl/tb_saarl_encoder.sv` in Icarus, against the testbench's own majority model: the 16 clean codes rising and falling, each of them with every one of its 15 bits inverted, and every 15-bit pattern that the majority vote turns into a clean code (3076 checks) | failures | 3 s |
| reset | `rtl/reset_test.sh` runs `rtl/tb_saarl_encoder_reset.sv` on the RTL and on the cell netlist (the kit's functional models, zero delay). Clock, reset and taps start unknown, and D is sampled with RST_N low and the clock stopped, with the clock running and the taps unknown, and after release with known taps | unknown_outputs, once for each view | 2 s |
| flow | `rtl/flow/run.sh` takes the cell netlist through the stock OpenROAD flow at `$FLOW_HOME` on sky130hd, in a fresh WORK_HOME under the run folder, with CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95), a 5% derate, the 4.0 ns clock and 0.8 ns port delays. `saarl/flow_report.py` reads 5_2_route.json and 6_report.json | route_violations (routing DRC errors plus antenna nets); setup_slack_ns and hold_slack_ns, each the worse of the two corners; the slacks by corner | 67 s on three threads |

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Failed checks of the encoder bench | 0 | 0 of 3076 | RTL | met |
| Unknown output bits after reset | 0 | 0 on the RTL, 0 on the netlist | RTL, cell netlist | met |
| Routing violations | 0 | 0 (0 DRC errors, 0 antenna nets) | routed flow | met |
| Worst setup slack, 5% derate | at least 0 ns | 1.573 ns at slow (2.705 ns at fast) | routed flow | met |
| Worst hold slack, 5% derate | at least 0 ns | 0.919 ns at fast (1.000 ns at slow) | routed flow | met |

The figures are from `signoff sim signoff/saarl.toml logic`, `reset` and `flow` at commit bf61bbe, and the CI run of commit 1b53c94 gives the same. The CPU times are user plus system time of each command.

- The flow takes the netlist of `rtl/synth.tcl` through SYNTH_NETLIST_FILES. With the flow's own synthesis and otherwise the same configuration, one run by hand ended at -0.477 ns of setup slack at ss_n40C_1v60, on a path from T[13] through a maj3 and two or4_1 to D[1].
- Both slack rows take the worse of the two corners, because neither may be negative. Setup is worst at the slow corner and hold at the fast one in this run.
- The flow's make exits 0 even with routing violations or negative slack, so only the figures from its reports count.
- The planted fault `tests/faults/encoder_tap1_uncorrected.patch` lets T[1] bypass the majority vote. In the CI run of commit 1b53c94 logic_bench failed under it with 90 failed checks, and the faults check passed.

## Model

`saarl/model.py` is the converter's error model in numpy. Each slice's threshold is its ladder tap plus its input-referred offset, every slice adds its own Gaussian input noise to every sample, and a slice whose overdrive lies inside its metastable window leaves a random bit from a generator seeded by the run's seed. The thermometer then goes through the encoder's logic as `rtl/saarl_encoder.sv` has it: the majority of each tap and its two neighbours, with a 1 below tap 1 and a 0 above tap 15, then a flat OR of two-input terms for each bit. A pytest runs all 32768 thermometer patterns through the RTL in Icarus and compares the codes.

The model bench (`python3 -m saarl.model_bench`) and the agreement bench (`python3 -m saarl.agreement`) are command benches. Each simulates its blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the corner and sample that signoff sets, in its own run folder, and keeps nothing between runs. The slice is the extracted one.

| Parameter | Block run |
|---|---|
| Taps | operating point of saarl_ladder with the converter bench's reference source (forced through 10 ohm, sensed at the pins) |
| Offsets | trip points of all fifteen slices on the ladder's taps, each with its own 50 ohm input, found in one deck by an eight-step binary search over +-32 mV; each step is one decision after a falling CLK edge and its equalizing pulse, read 1.3 ns after CLKS rises as in the offset bench |
| Decision time | the same steps: CLKS rising to the losing output at mid-supply against the overdrive (step input less trip point), fitted for each slice as t0 + tau ln(1 mV / overdrive) between 0.4 and 8 mV |
| Metastable window | the overdrive whose fitted decision time equals the CLKS high time, taken from the CLK and CLKS edges of the same steps |
| Noise | `.noise` of two extracted slices held in reset, at the bottom and top taps: differential preamplifier output noise from fclk/1024 to 100 GHz over the low-frequency gain, interpolated across the slices |

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient, and the bench prints it as one. It leaves out the latch's own noise. It is 47 to 80 uV rms in the CI run of commit 1b53c94, under 0.004 LSB.

The model bench quantizes a full-scale sine from 0.8 to 1.2 V, 41 cycles in 1024 samples, and prints `sndr_db` and `enob` from its spectrum without a window. `dnl_lsb` and `inl_lsb` are the largest magnitudes over the codes, transition-level based, from a ramp of 0.001 LSB steps through the model with noise and metastability off. They are terminal-based (the LSB and the line through the first and the last transition), so the gain error of the taps is not in them. The bench also prints `noise_uv`, `offset_rms_mv` (over the fifteen slices of the sample), `tau_ps` (the slowest slice) and `evaluate_ns`, and a table of every slice's tap, offset, noise, decision-time fit and window.

The agreement bench runs at tt without mismatch. It builds the model from its own block runs, then drives saarl_adc on transistors with a staircase held through each conversion: four levels at -0.15, -0.05, +0.05 and +0.15 LSB about each transition that the model expects, and one level half an LSB outside each ladder end, 62 conversions in all. Each level is applied at the falling CLK edge before its conversion. The model is fed the same sequence through its own one-cycle register. Transition k lies between the highest level that gave a code below k and the lowest that gave k or more, so with steps of 0.1 LSB its midpoint is within 0.05 LSB of the transition. A transition that falls outside its four levels counts by the largest difference that its bounds allow, so the bench fails once a transition lies more than 0.15 LSB from the model's, which is stricter than the row's 0.25 LSB.

### Results

From the CI run of commit 1b53c94. The rows ask for the figures at 300 MS/s at tt, ss_cold and ss_hot only.

| Corner | SNDR (dB), samples 1 and 2 | Worst DNL (LSB) | Worst INL (LSB) | Noise, larger sample (uV) | Offset rms over the slices (mV) | SNDR at 300 MS/s (dB) |
|---|---|---|---|---|---|---|
| tt | 25.03, 25.06 | 0.36 | 0.36 | 66 | 3.0, 3.5 | 24.91, 24.96 |
| ss_cold | 24.82, 24.87 | 0.39 | 0.41 | 57 | 3.5, 4.3 | 24.62, 24.79 |
| ss_hot | 25.00, 25.12 | 0.33 | 0.33 | 75 | 2.9, 3.3 | 24.87, 24.91 |
| ff_cold | 25.01, 24.88 | 0.40 | 0.40 | 60 | 3.1, 4.0 | |
| ff_hot | 25.12, 25.24 | 0.30 | 0.30 | 80 | 2.6, 2.9 | |

Every sample meets 22 dB, the worst by 2.8 dB (ss_cold, sample 1). With ideal taps and no offsets the model gives 25.59 dB (`saarl.model` on the table that the bench printed at commit 904eaba, noise off), so the slices' offsets take 0.3 to 0.8 dB in this run. Until commit 476407f the benches fed each ladder end through a plain 10 ohm, 9% of the 200 ohm string, so the taps spanned 0.841 to 1.159 V at tt, the full-scale sine clipped at both ends, and the model gave 21.38 to 22.63 dB (CI run of commit 806f81e). The benches' reference now senses the ladder ends at the pins (design-failure note on the model SNDR and the reference feeds). The widest metastable window is 55 uV, on slice 10 at ss_hot and 300 MS/s, where its fit gives t0 = 1.20 ns and tau = 202 ps. At 250 MS/s every window is below 4 uV, so metastable bits are rare at every corner.

The fifteen transition levels of the converter on transistors lie in the same 0.1 LSB interval as the model's at tt, at 250 and at 300 MS/s, so `transition_error_lsb` is 0 at both rates (at most 0.05 LSB, the placement).

CPU time per run at commit 904eaba (`signoff sim` of each bench, user plus system over all the runs of the command, divided by their number): model 42 s at tt, 45 s at ss_cold, 37 s at ss_hot, 91 s at ff_cold and 47 s at ff_hot; agreement 278 s. In `signoff run` the model rows take 16 runs (about 13 CPU-minutes), the two agreement rows 2 runs and the planted fault one more (about 14 CPU-minutes).

A fault in the ladder or in a slice moves the model and the transistors together, because the model takes its taps and slices from the same cells. The planted fault `tests/faults/slices_one_tap_low.patch` is therefore in the top level: each slice takes the tap one place below its own, slice 1 VREFN. In the CI run of commit 1b53c94 it gave `transition_error_lsb` = 1.55 LSB (at commit 904eaba, transitions 2 to 15 were each 0.89 to 0.92 LSB low and transition 1 was bounded by the level below VREFN), so model_agreement fails and the faults check passed.

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the encoder netlist, runs the converter ramp at tt (250 and 300 MS/s), prints its rows and writes `build/plots/converter_ramp_tt.png`; a missed row does not stop the plot, and only a run that left no waveforms fails |
| `make crossings` | runs the shortest bench of each block once at the crossings of `design/crossings.toml`, outside CI (results in `doc/crossings.md`) |
| `make mismatch` | runs the 30-sample preamp bench at ff_cold and the 30-sample latch-alone bench at ss_hot of `design/mismatch.toml`, outside CI |
| `make layout` | draws the slice into `build/layout/saarl_slice.gds` |
| `make test` | draws the slice, runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The commands build a virtual environment under `build/venv` from the first python3 on PATH on first use, install the Python packages of `requirements.txt` into it, and run every Python step from it, so the operating system's own python3 is enough. The project needs the `signoff` command, ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`, as on the chip machines. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `saarl_adc.spice` and `saarl_ladder.spice` are typed out by `gen_adc.py` and `gen_ladder.py` |
| `rtl/` | the encoder in SystemVerilog, its testbenches, its synthesis script, the writer of its SPICE netlist, and its flow configuration in `rtl/flow/` |
| `benches/` | ngspice decks: converter, decision, offset, preamp, kickback, latch and slice timing (outside CI), the drawn slice's decision, and two design checks |
| `layout/` | the Magic script of the slice and its plot |
| `design/` | `size.py`, the sizing bench, and the device table that it writes; the configurations of the crossings and mismatch runs, which CI does not run |
| `saarl/` | measurement code that turns waveforms and flow reports into figures, the ramp and datasheet plots, the converter's error model with its model and agreement benches, and the power bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, and one note for each design failure met |

## Verification

The benches are plain ngspice decks under `benches/`, except `sizing`, which is `design/size.py`. Every signal source has 50 ohm and every edge the corner's `{tedge}` of 100 ps; the ladder ends are forced through 10 ohm by a reference that senses them at the pins, and VDD and the 20 uA bias current are ideal sources. The CPU times are of `signoff sim signoff/saarl.toml BENCH --corner tt` on this project's chip machine on 2026-12-25, at commit a84b188 for kickback, at commit 4175d51 for the other three benches that it changed and at commit 5784f68 for preamp and sizing, which it left alone, and at the commits named in the table for the benches changed since (user plus system time of the whole command, over all the runs that the rows ask for at tt).

| Bench | Circuit and stimulus | Figures | Runs at tt | CPU at tt |
|---|---|---|---|---|
| converter | whole converter with the encoder on kit cells; 128-cycle ramp of 0.8 to 1.2 V, 8 cycles at mid-code, 8 in power-down, 12 after wake-up | distinct_codes, code_reversals, supply_power_mw (VDD alone), pd_current_ua, wake_cycles, pbias_wake_v and pbias_wake_error_mv (PBIAS at the fourth rising edge after PD falls, against the last edge before PD rises) | 2 (250 and 300 MS/s) | 849 s |
| decision | the whole converter as `cells/saarl_adc.spice` wires it, with its fifteen extracted slices on one VIN pin fed from a 50 ohm source and the ladder's decoupled taps, each D bit loaded by a kit inverter and 10 fF; VIN steps at falling CLK edges through 2 mV above and below the end tap under test (slice 1 for vcm 0.825 V, slice 15 for 1.175 V), held and alternating, and then full scale of each sign followed by 2 mV of the other sign; times from the CLK pin to the losing slice output at mid-supply | decision_time_ns (the worse of decision_held_ns and decision_alt_ns, none when any of the four 2 mV cycles is decided wrong), recovery_time_ns, vin_error_mv (VIN pin against its source at the CLK edge), preamp_held_mv, preamp_alt_mv | 4 (vcm 0.825 and 1.175 V, two rates) | about 110 s a run at ff_hot |
| slice timing (outside CI) | `benches/slice_timing.sp`: seven slices with SR latches on one bias, clocked by the clock driver, each with an input of its own through 50 ohm: 2 mV of each sign held and alternating, input at the tap, full scale followed by 2 mV of the other sign | vm_v, eqs_start_ns, eqs_width_ns, eqs_to_clks_ns, latch_reset_ns and its margin, cm_held_error_mv, old_sign_full_mv, old_sign_alt_mv, preamp_held_mv, preamp_alt_mv, pair_vds_v, clk_to_clks_ns, clkr_lag_ns | no row reads it | 115 s (commit f02a311) |
| offset | two slices with SR latches at the bottom and top taps, clocked by the clock driver, with the other thirteen slices' gates on NBIAS, PBIAS and VCLAMP; trip point by an eight-step binary search over +-32 mV, each step one decision after a falling clock edge and its equalizing pulse; 30 mismatch samples | offset_bottom_mv, offset_top_mv | 60 (30 samples, two rates) | 684 s (389 s user at commit d8a0fa0, nine steps over +-16 mV; not measured since) |
| preamp | preamplifier loaded by a latch held in reset, with the extracted wiring of PREP and PREN; DC sweep, AC current injections at the balance and at equal inputs (the larger T kept), and a +-10 mV triangle of 2 us each way about the balance | gain_db, loop_gain, hysteresis_mv | 2 (vcm 0.825 and 1.175 V) | 15 s (commit 5784f68, before the AC injections) |
| kickback | ladder with its tap decoupling, 15 slices with SR latches loaded as by the encoder, clock driver, input held at three levels; the run held at 0.8125 V then steps VIN from VREFN to VREFP and back at two falling and at two rising CLK edges | kickback_mv at the worst tap over every edge, steps included; tap_settling_mv, the worst tap error at the rising edge after each step | 6 (three inputs, two rates) | 294 s |
| sizing | ngspice operating points of bias, preamplifier and latch | headroom terms and margins (DR1), with the top-tap pair Vds (DR19), gain with gds (DR2), beta and overdrive with the Vds of each threshold (DR6), Vm (DR7), the M9, M10 current at the balance against the first cut's (DR28) | 1 | 4 s |
| power | `saarl/power_split.py`: the converter as `cells/saarl_adc.spice` has it, with each block (slices, SR latches, clock driver, bias, encoder) on a supply of its own; 32-cycle ramp of 0.79 to 1.21 V at 250 MS/s | slices_mw, sr_latches_mw, clock_mw, bias_mw, encoder_mw, slice_mw, total_mw | 1 | 126 s (commit b93cfd7) |
| latch (outside CI) | latch alone, driven from a 50 ohm differential source at the common mode of a balanced preamplifier, SR latch load; trip point by a nine-step binary search over +-128 mV | latch_offset_mv | 30 samples at ss_hot, not at tt | 7 s for 3 samples at ss_hot |

The CI run of commit 1b53c94 (`.ci/run` on a clean clone, 2026-12-27) took 325 CPU-minutes for `make test` (19160 s user and 325 s system), 51 minutes on 8 cores, and that of commit 7f4cbae, with the same cells, 241 CPU-minutes (39 minutes), both over the 180 CPU-minute budget of DR4, and it stands in `signoff/pending` (ci_cpu_time); the run of commit de6e979 took 253 CPU-minutes with 60 uA tails, and which bench took the difference was not traced. The CI run of commit ca4fa17 (`.ci/run` on a clean clone, 2026-12-26), at all five corners with 30 mismatch samples where the rows ask, the extracted slice in every bench that holds it, the model, agreement, power, logic, reset and flow benches and all five planted faults, took 187 CPU-minutes for `make test` (11031 s user and 191 s system), 33 minutes on 8 cores, over the 180 CPU-minute budget of DR4. Another run of about 50 CPU-minutes shared the machine for the first 11 minutes. The run of commit 27abc24, alone on the machine, took 185 CPU-minutes, so the budget is missed, and it stands in `signoff/pending`. `signoff run signoff/saarl.toml` took 10989 s user of that. The run of commit 476407f took 159 CPU-minutes with five slices in the decision bench and without the power bench. The run of commit 806f81e took 172 CPU-minutes and the run of commit e4c33a2 190, with a nine-step offset search and 24 wake-up cycles, which were cut to the present eight and 12. The CPU times in the table above are from the earlier schematic runs named there. `.ci/run` prints the CI time as its last timing line.
