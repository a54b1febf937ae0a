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

Every figure below is from the CI run of commit 4175d51 on 2026-12-25 (`.ci/run` on a clean clone, whose `make test` runs `signoff run signoff/saarl.toml`; SIGNOFF OPEN) and comes from the schematic with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built. Worst means the worst value over the corners and conditions that the row names. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C, high passives) and ff_cold and ff_hot (1.98 V, -40 and 125 C, low passives).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Codes in a 128-cycle ramp, tt | at least 16 | 16 | tt | met |
| Code reversals in the ramp, tt | 0 | 0 | tt | met |
| Codes in the ramp, every corner | at least 16 | 16 | all five corners | met |
| Code reversals, every corner | 0 | 0 | all five corners | met |
| Supply power, 250 MS/s, ladder excluded | at most 6 mW | 4.30 mW | tt | met |
| Decision time, 2 mV | at most 1.2 ns | 0.89 ns | ss_hot, vcm 0.825 V | met |
| Offset sigma, bottom tap (30 samples) | at most 5 mV | 5.45 mV | ff_cold | **not met** (3.86 to 5.45 mV over the corners, met at the other four) |
| Offset sigma, top tap (30 samples) | at most 5 mV | 4.94 mV | ff_cold | met, by less than the sampling error of a 30-sample sigma (about 13%) |
| Preamplifier DC gain | at least 20 dB | 21.4 dB | ss_cold, vcm 1.175 V | met |
| Preamplifier hysteresis | at most 1 mV | 0.098 mV | ss_hot, vcm 0.825 V | met |
| Loop gain of the cross-coupled load | below 1 | 0.46 | ss_cold, vcm 0.825 V | met |
| Kickback at a ladder tap | at most 10 mV | 8.96 mV | ff_cold, vin 1.1875 V | met |
| Latch overdrive, ss_cold | above 0 V | 0.135 V | ss_cold | met |
| Recovery: 2 mV one cycle after full scale of the other sign (project row, second review of the plan, case 1) | at most 1.2 ns | 0.94 ns | ss_hot, vcm 0.825 V | met (0.37 to 0.94 ns over the corners) |
| Model SNDR | at least 22 dB | | | not built |
| Model against transistors | at most 0.25 LSB | | | not built |
| Encoder bench, reset test, flow rows | | | | not built |

The slice benches take their clock and equalizing pulse from the clock driver, so each corner sees its own pulse, 0.34 ns (ff_cold) to 0.77 ns (ss_cold) wide. The stretch rows give 16 codes with no reversal at 300 MS/s at tt, ss_cold and ss_hot, 4.90 mW at tt and 300 MS/s, decision times up to 0.91 ns and a bottom-tap offset of 4.37 to 4.62 mV at 300 MS/s. They miss the 3 mW power budget (4.30 mW), the 0.8 ns decision time (0.89 ns at ss_hot) and the top-tap offset at 300 MS/s (5.16 mV at ss_cold). The converter bench also prints a power-down current of 5.5 to 20 uA (worst at ff_hot) and a wake-up of 7 to 9 cycles after PD falls (the architecture allows 16), over the five corners and both rates. Every row that is not met, and every part not yet built, is listed with its reason in `signoff/pending`, which `make test` prints.

Two changes since that CI run have project rows of their own, and their figures come from `signoff sim` runs on 2026-12-25, not from CI. The ladder is now a 200 ohm string with 3 pF a tap (design review DR14). At commit a84b188 the kickback bench gives a peak of 1.1 to 6.1 mV over the five corners (worst at ff_cold in the run with the full-scale steps) and a tap error of 1.14 to 1.34 mV at the first sampling edge after a step (tap_settling, at most 2 mV, worst at ss_hot), 1.20 to 1.72 mV at 300 MS/s. NBIAS now stays biased in power-down (DR15). The converter bench at tt at the same commit gives wake_cycles of 1 at both rates (wake_cycles, at most 4), 16 codes with no reversal and 4.29 mW. The other corners of wake_cycles wait for the next CI run. With the slice devices of commit ec7e02f merged (commit a5e81b7), the kickback run with the steps gives a peak of 3.7 to 6.3 mV and a tap error of 1.21 to 1.78 mV over the five corners (worst at ss_cold), so tap_settling still holds with less margin, and its 300 MS/s stretch row is missed at ss_cold (2.20 mV) and ss_hot (2.02 mV).

The runs outside CI are recorded in `doc/crossings.md`, on commit a5e81b7, which merges the slice devices of commit ec7e02f. At the eight crossings the ladder holds its kickback (at most 5.2 mV) and tap settling (at most 1.58 mV) rows. Two rows are missed and stand in `signoff/pending`: the preamplifier gain at the top tap at sf, 1.62 V and -40 C (13.1 dB), and the recovery case at fs, 1.62 V and -40 C, which gives no time. The 30-sample mismatch runs meet every row: the preamplifier gain is 21.3 dB or more and its loop gain at most 0.58 at ff_cold, and the latch alone has 7.67 mV of trip-point sigma at its input at ss_hot.

![Code against sampled input at tt](doc/img/converter_ramp_tt.png)

The plot is the converter run at tt of the same CI run, drawn by `saarl/plot_ramp.py`, which `make sim` runs too. The transitions lie a few millivolts above the ideal ones. The ramp moves 3.3 mV a cycle, so part of this is the lag of the preamplifier behind the ramp, which the agreement bench will separate with a held staircase once it is built. The datasheet is `doc/datasheet.md`, and the design review table is `doc/design_review.rst`.

## Drawn slice

One comparator slice is drawn in Magic from the kit's device generators by `layout/saarl_slice.tcl`, which `make layout` runs into `build/layout/saarl_slice.gds`. It has the devices of the slice as frozen for layout (commit ec7e02f of the slice work). Its sign-off configuration, `signoff/saarl_slice.toml`, checks it alone at the five corners. The converter's configuration still simulates the slice's schematic.

- The input pair is two rows of ABBA fingers between shorted dummies, with a neutralizing device of each side beyond the dummies, swapped between the rows. The diode and cross-coupled loads share one row, with the cross fingers spread evenly and the PREN side a mirror of the PREP side, and the latch input devices alternate in two rows of eight fingers of 3.2 um.
- PREP, PREN, XP and XN have their own vertical trunks, mirrored about the slice axis, and CLK runs on the axis.
- The wire loads of the cells were removed, since the extracted netlist now carries the wiring.

| Check (`signoff run signoff/saarl_slice.toml -j 1`, SIGNOFF PASS) | Result |
|---|---|
| DRC, KLayout deck and Magic | 0 errors |
| LVS | match, ports in the order of the cell |
| Area | 2364 um2 |
| Decision time at 2 mV of each sign, extracted slice with its SR latches | 0.51 ns (ff_cold) to 1.05 ns (ss_hot), met |
| Planted fault (xm11 drawn with the connections of xm12) | caught by LVS |

The schematic, which no longer carries wire loads, gives 0.24 to 0.59 ns in the same bench. The drawn wiring puts about 56 fF on each preamplifier output and 30 fF on each latch node, where the schematics estimated 10 fF and 2 fF, and the design-failure note on the wiring load gives the figures of the first cut. The failure notes on the drawn slice describe how its offset was traced to unequal junctions and couplings.

A trial of the converter's decision bench with the first cut of the drawn slice, through a copy of `signoff/saarl.toml` that was not committed, gave decision times of 0.62 to 1.44 ns from the CLK pin, over 1.2 ns at ss_hot (both common modes) and at ss_cold with vcm 1.175 V (1.20 ns). The schematic with its wire loads gives 0.48 ns at tt and 0.79 ns at ss_hot in that bench. The overdrive recovery case had no value in 3 of its 10 runs (tt at both common modes and ss_hot at vcm 1.175 V), where the slice repeated the full-scale sign one cycle later, and took up to 1.76 ns (ss_hot) in the others.

![Drawn slice](doc/img/saarl_slice_layout.png)

The plot is drawn from the GDS by `layout/plot_layout.py` (`make layout-png`). The whole run took 32 to 34 CPU-seconds (user and system) on 2026-12-25, with 5.8 s for DRC, 2.1 s for LVS, 2.0 s for extraction and about 6 s for each corner of the decision bench.

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the encoder netlist, runs the converter ramp at tt (250 and 300 MS/s) and writes `build/plots/converter_ramp_tt.png` |
| `make crossings` | runs the shortest bench of each block once at the crossings of `design/crossings.toml`, outside CI (results in `doc/crossings.md`) |
| `make mismatch` | runs the 30-sample preamp bench at ff_cold and the 30-sample latch-alone bench at ss_hot of `design/mismatch.toml`, outside CI |
| `make layout` | draws the slice into `build/layout/saarl_slice.gds` |
| `make test` | draws the slice, runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The commands install the Python packages of `requirements.txt` on first use. The project needs the `signoff` command, ngspice, Yosys and Icarus Verilog, and the SKY130 PDK under `$PDK_ROOT`, as on the chip machines. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `saarl_adc.spice` and `saarl_ladder.spice` are typed out by `gen_adc.py` and `gen_ladder.py` |
| `rtl/` | the encoder in SystemVerilog, its synthesis script and the writer of its SPICE netlist |
| `benches/` | ngspice decks: converter, decision, offset, preamp, kickback, latch (outside CI), the drawn slice's decision, and two design checks |
| `layout/` | the Magic script of the slice and its plot |
| `design/` | `size.py`, the sizing bench, and the device table that it writes; the configurations of the crossings and mismatch runs, which CI does not run |
| `saarl/` | measurement code that turns waveforms into figures, and the ramp plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, and one note for each design failure met |

## Verification

The benches are plain ngspice decks under `benches/`, except `sizing`, which is `design/size.py`. Every signal source has 50 ohm and every edge the corner's `{tedge}` of 100 ps; the ladder ends are fed through 10 ohm, and VDD and the 20 uA bias current are ideal sources. The CPU times are of `signoff sim signoff/saarl.toml BENCH --corner tt` on this project's chip machine on 2026-12-25, at commit a84b188 for kickback, at commit 4175d51 for the other three benches that it changed and at commit 5784f68 for preamp and sizing, which it left alone (user plus system time of the whole command, over all the runs that the rows ask for at tt).

| Bench | Circuit and stimulus | Figures | Runs at tt | CPU at tt |
|---|---|---|---|---|
| converter | whole converter with the encoder on kit cells; 128-cycle ramp of 0.8 to 1.2 V, 8 cycles at VREFP, 8 in power-down, 24 after wake-up | distinct_codes, code_reversals, supply_power_mw (VDD alone), pd_current_ua, wake_cycles | 2 (250 and 300 MS/s) | 849 s |
| decision | five slices with SR latches on one bias, clocked by the clock driver with capacitors for the other ten slices, each SR latch loaded as by the encoder: 2 mV of each sign, input at the tap (metastable level), and full scale of each sign followed by 2 mV of the other sign from the falling CLK edge on; times from the CLK pin at mid-supply | decision_time_ns (none when both outputs cross mid-supply), vm_v, recovery_time_ns, eqs_width_ns, clk_to_clks_ns, clkr_lag_ns | 4 (vcm 0.825 and 1.175 V, two rates) | 86 s |
| offset | two slices with SR latches at the bottom and top taps, clocked by the clock driver; trip point by a nine-step binary search over +-16 mV, each step one decision after a falling clock edge and its equalizing pulse; 30 mismatch samples | offset_bottom_mv, offset_top_mv | 60 (30 samples, two rates) | 684 s (389 s user at commit d8a0fa0, nine-step search) |
| preamp | preamplifier loaded by a latch held in reset; DC sweep, two current injections, and a +-10 mV triangle of 2 us each way about the balance | gain_db, loop_gain, hysteresis_mv | 2 (vcm 0.825 and 1.175 V) | 15 s |
| kickback | ladder with its tap decoupling, 15 slices with SR latches loaded as by the encoder, clock driver, input held at three levels; the run held at 0.8125 V then steps VIN from VREFN to VREFP and back at two falling and at two rising CLK edges | kickback_mv at the worst tap over every edge, steps included; tap_settling_mv, the worst tap error at the rising edge after each step | 6 (three inputs, two rates) | 294 s |
| sizing | ngspice operating points of bias, preamplifier and latch | headroom terms and margins (DR1), gain with gds (DR2), beta and overdrive with the Vds of each threshold (DR6), Vm (DR7) | 1 | 4 s |
| latch (outside CI) | latch alone, driven from a 50 ohm differential source at the common mode of a balanced preamplifier, SR latch load; trip point by a nine-step binary search over +-128 mV | latch_offset_mv | 30 samples at ss_hot, not at tt | 7 s for 3 samples at ss_hot |

The CI run of commit 4175d51 (`.ci/run` on a clean clone, 2026-12-25, SIGNOFF OPEN), at all five corners with 30 mismatch samples where the rows ask, took 120 CPU-minutes for `make test` (7055 s user and 123 s system), 16 minutes on 8 cores, under the 180 CPU-minute budget of design review DR4. The converter runs take the largest share, about 7 CPU-minutes each at tt. `.ci/run` prints this time as its last timing line. At commit a84b188 the kickback bench took 294 s at tt (about 63 s for a run with the steps and 30 s for a held run) and 1,088 s at the other four corners together, and the converter 966 s at tt (both rates).
