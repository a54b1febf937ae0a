# Equalizer: three designs for the second cut, none taken

This target is not reached. The slice still carries the first cut's equalizer: the transmission gate P6, P7, and the pull-downs P8 that stop when EQLATE falls, two inverters after EQB in each slice. The clock driver still makes EQS from CLKN and the kit delay cell. So the end of EQS still comes 0.53 ns before CLKS at ss_cold, the held common mode is still dragged 0.2 to 0.3 V below its balance (decision bench, cm_held_error_mv), and the related rows stay in `signoff/pending`.

Three designs were built and run against the targets of the section "Slice, second cut" of the architecture note, each with a new EQS from the clock driver that starts within 0.31 ns of the falling CLK pin edge and ends through an NMOS-timed node (0.6 ns wide at ss_cold, 1.25 ns left before CLKS). Their cells and the scratch configurations were kept outside the repository. The first two gate the pull-downs on the outputs' difference, as design review DR26 asks. Both fail for the reason given under "Why the difference alone does not stop the pull-down": the gate removes the difference within about 0.3 ns while the outputs' mean is still far above its balance, and the charge to remove is set by that mean. The third pulls the mean down against a balance replica and recovers at tt, ss_hot and the fast corners, but loses the recovery case and the offset at ss_cold for lack of headroom in its tail. Its held common mode also misses the 30 mV target at five corners, it costs about 0.5 mW, and it needs 25 more devices a slice. We judged none of them better than the first cut on the rows, so none was drawn.

The new EQS alone, with the first cut's pull-downs, gives no decision at ss_cold and ss_hot in the decision bench (extracted slice, `signoff sim signoff/saarl.toml decision --corner C -j 2` on commit 6b2240f with the clock driver of the first design), so it was not taken either.

The figures below name the configurations of these runs, which were copies of the project's with the slice's extracted netlist edited (the old delay chain deleted, the new devices and 1 to 2 fF of estimated wiring on each new net added). On the first cut's cells that model reproduces signoff's figures (decision 0.912 and 0.978 ns at ss_cold).

## Attempt 3: common-mode pull-down against a balance replica

### Design

Each preamplifier has a common-mode pull-down that runs while EQ is high. Two equal lvt devices P8 (drain and gate on OUTP, and on OUTN) and a reference device P10 (gate on VCM, drain on VDD, four times P8) share one source node STEER. The tail is a switch P11 on EQ above fifteen NBIAS copies (150 uA). Whichever of OUTP, OUTN and VCM is highest takes the tail. After a full-scale cycle the outputs' mean sits far above VCM, so P8 pulls both outputs down, the higher one harder, while the transmission gate shorts them. Once the mean is near VCM, P10 takes the tail and the pull-down stops. In a held slice the tail flows from VDD through P10.

VCM comes from a balance replica in the bias block: one B1 sink with the slice's tail switch held on, one bleeder unit (5 uA) and 48 load units at the loads' length, so that the replica's load current density is a sixth of a slice's and VCM sits above the held balance. A 3.4 pF MOS capacitor (B6) holds VCM against the kick of fifteen P10 gates at every pulse. The replica stays on in power-down and draws 10 uA (18 uW at tt). The pull-down tail costs about 150 uA x VDD x EQS width x fclk a slice, 32 uW at tt with the 0.47 ns pulse and 0.48 mW over fifteen slices (estimate from the copy ratio). The difference sensor, its restore devices, the pull inverters and the EQ-gated pull-down switches of the earlier passes are gone. P6, P7, P9 and M15, M16 (6 um, nf=2) are as in the branch.

### Figures

The cells of commit 1516f87 on the extracted slice of the first cut, as set up for the second pass (build/eq2, all outside git). The generator now takes the COMMON-MODE PULL-DOWN section of the preamplifier into the slice, adds the VCM port to its subcircuit line and 1.5 fF and 2 fF of estimated wiring on STEER and STEERTAIL. The decision deck of build/eq2 carries nine more schematic preamplifiers on VCM and EQS, so that VCM sees the gates of fifteen slices, and the other slices' EQS capacitor drops from 436 fF to 166 fF to make room for their EQ pins (about 30 fF each, estimate). It prints VCM against the balance when EQS ends (vcm_offset_mv). Runs: `build/eq2/run.sh c8 CORNER` (`signoff sim build/eq2/eq2.toml decision --corner CORNER -j 2`, crossings with eq2x.toml). Values are for vcm 0.825 / 1.175 V.

| Corner | EQS start (ns) | Width (ns) | EQS end to CLKS (ns) | VCM above balance (mV) | Held CM vs balance (mV) | Old sign after full scale (mV) | after alternating (mV) | Full-scale CM vs balance (mV) | Latch node margin (ns) | Decision held / alt (ns) | Recovery (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.47 | 1.46 | 103 / 133 | -45 / -35 | 0.7, 1.2 / 1.4, 0.9 | 1.6 / 1.6 | 60, 18 / 33, 71 | 0.049 | 0.71, 0.70 / 0.77, 0.74 | 0.81 / 0.79 |
| ss_cold | 0.29 | 0.60 | 1.27 | 61 / 88 | -11 / -8 | 66.5, 39.7 / 19.6, 56.2 | 2.0 / 1.8 | 148, 113 / 114, 155 | 0.029 | 0.98, 0.93 / none, 1.07 | none / none |
| ss_hot | 0.26 | 0.70 | 1.21 | 137 / 171 | -56 / -43 | 0.1, 0.2 / 0.2, 0.2 | 0.2 / 0.2 | 4, -22 / -4, 16 | 0.174 | 1.11, 1.09 / 1.14, 1.12 | 1.17 / 1.15 |
| ff_cold | 0.15 | 0.34 | 1.61 | 85 / 112 | -40 / -34 | 1.1, 1.5 / 1.6, 1.2 | 1.9 / 2.0 | 94, 43 / 55, 104 | -0.009 | 0.48, 0.47 / 0.53, 0.51 | 0.55 / 0.54 |
| ff_hot | 0.16 | 0.41 | 1.53 | 141 / 172 | -98 / -87 | 0.4, 0.4 / 0.3, 0.4 | 0.2 / 0.2 | -31, -70 / -55, -22 | 0.054 | 0.68, 0.68 / 0.69, 0.69 | 0.70 / 0.69 |
| fs_1v62_cold | 0.23 | 0.51 | 1.40 | 52 / 86 | -29 / -19 | 5.8, 25.2 / 39.0, 9.5 | 16.5 / 9.8 | 96, 49 / 66, 108 | 0.056 | 0.77, 0.77 / none, none | none / none |
| sf_1v62_cold | 0.27 | 0.54 | 1.34 | 100 / 116 | -12 / -2 | 2.0, 1.9 / 1.2, 1.8 | 1.6 / 1.1 | 133, 115 / -4, 139 | -0.014 | 0.80, 0.95 / 0.88, 1.01 | 1.30 / none |
| ss_1v98_cold | 0.19 | 0.42 | 1.50 | 48 / 90 | -48 / -30 | 1.9, 4.0 / 4.8, 2.4 | 3.6 / 3.3 | 95, 47 / 73, 115 | 0.012 | 0.63, 0.61 / none, 0.72 | none / none |

Offset and kickback, on the same cells and configuration:

| Run | Corner | Samples with a trip point (bottom / top) | Sigma bottom / top (mV) |
|---|---|---|---|
| `signoff sim build/eq2/eq2.toml offset --corner tt -j 2` | tt | 30 / 30 | 5.24 / 4.85 |
| same | ss_cold | 28 / 27 | 15.7 / 7.9 (of the samples found) |

`signoff sim build/eq2/eq2.toml kickback --corner ff_cold -j 2` gives 5.18 mV of kickback and 1.16 mV of tap settling (fifteen slices on the bias block, so VCM carries all their gates). At 300 MS/s the offset runs give 6.04 / 5.48 mV at tt and 9 and 7 samples without a trip point at ss_cold. The first cut gives 4.15 / 4.11 mV at tt on this bench (second pass, below).

### What still fails

- At ss_cold the pull-down has no headroom. VCM is 0.74 V and P10 needs about 0.7 V of Vgs at -40 C, so STEER sits at 0.05 V in a held slice and falls to 0.1 V during the full-scale pull-down, where the NBIAS copies are in triode. The full-scale common mode is still 110 to 150 mV above the balance when EQS ends, 20 to 66 mV of the old sign remain, and the recovery case decides the wrong way.
- The held common mode is 34 to 98 mV low when EQS ends at tt, ss_hot, ff_cold, ff_hot and ss at 1.98 V and -40 C. Without any pull-down the same measure reads -23 to -33 mV at tt, ss_hot and ff_cold and -77 to -82 mV at ff_hot (runs c4n and b0), because EQ turns the gate's NMOS half off before EQB lifts P7. The rest is the share of the 150 uA tail that P8 takes in a held slice, since P8 and P10 are in strong inversion at that current and 50 to 170 mV of VCM offset leaves P8 partly on.
- At fs, 1.62 V, -40 C the alternating 2 mV case leaves 10 to 17 mV of the old sign and neither the alternating nor the recovery case decides. At sf, 1.62 V, -40 C and at ss, 1.98 V, -40 C the full-scale common mode is up to 140 mV high. Recovery takes 1.30 ns at the bottom tap and is lost at the top tap at sf, and is lost at both taps at 1.98 V, where the alternating case at the bottom tap does not decide either. These were not looked into beyond the printed figures.
- The losing latch node is back within 50 mV of VDD less than 0.1 ns before EQS ends everywhere except ss_hot (-0.014 to 0.056 ns), as on the second pass.
- The EQ-switched drains of the NBIAS copies kick NBIAS. The balance slice of the decision bench (EQ held low) drifts about 14 mV during the pulse at ss_cold (run c6).

### Attempts on this design

All `build/eq2/run.sh TAG CORNER` with the cells changed in the worktree, vcm 0.825 / 1.175 V.

| Run | Change | Result |
|---|---|---|
| c1 | P8 2 um, P10 4 um, tail 4 B1 units behind an EQ switch, replica loads 24 units, no capacitor | VCM kicked 115 mV down at every EQ rise (tt), held slices 44 to 52 mV low at tt, full-scale common mode 100 to 300 mV high |
| c2 | P10 16 um, tail one EQ-gated nfet 2/0.5 um, 48 replica loads, 3.4 pF on VCM, nine more preamplifiers on VCM | VCM kick 25 mV at tt, full-scale common mode still 135 to 172 mV high at ss_cold |
| c3 | tail 4/0.5 um, P9 8 um | tt recovers (0.94 / 0.85 ns), held -55 / -44 mV, ss_cold old sign 26 to 53 mV |
| c4 | P8 1 um, tail 4/0.25 um | P8 too small to take the tail, tt recovery lost |
| c4n | c4 without the pull-down | held -25 / -23 mV at tt, the gate's own share |
| c5 | P8 2 um, tail 4/0.15 um | held -105 / -87 mV at tt, ss_cold old sign still 8 to 18 mV |
| c6 | tail 15 NBIAS copies behind an EQ switch | held -36 / -29 mV at tt, ss_cold old sign 36 to 91 mV |
| c7 | P8 4 um | adopted, then P9 back to 3 um (c8), since c4n showed no gain from 8 um |

### Next step

The ss_cold case needs STEER higher or a tail that works at 0.1 V. Wider P10 and P8 lower their Vgs but add gate charge to VCM and capacitance to the outputs. A tail that is strong at low Vds and still tracks the corners (for example NBIAS copies of lower current density, or a larger pull-down share at ss_cold through a lower VCM offset there) was not tried. The held figure also needs EQB to follow EQ sooner than one inverter allows, or its measure moved to after EQB has risen.

## Attempts 1 and 2: pull-downs gated by the outputs' difference

### Design of the difference-gated passes

The per-slice delay chain (EQDELAY, EQLATE and the stop switches) is gone. Each preamplifier output has a pull-down (P8 in series with P14 on EQ) whose gate is driven through an inverter (P13) from a sensor node. The sensor (P10) is an lvt NMOS with its gate on one output and its source on the other, so it pulls its node low once that output leads the other by about its threshold. A weak, always-on PMOS (P11) restores the node, and its restore time keeps the pull-down on for a while after the gate has taken most of the difference. The sensor already fires during the evaluate phase of a full-scale cycle, so the pull-down starts with EQ. A held slice never trips it.

The clock driver makes EQS three stages after the CLK pin (EQA, a NAND3 with PDB, a final inverter) and ends it through TIMED, whose fall is set by a long nfet_01v8. The latch reset switches M15, M16 are 6 um wide so that the losing latch node is back before the shorter pulse ends.

### What failed

The sensor's threshold is that of a device, 0.5 to 0.8 V of difference, not the 50 mV of design review DR26. At the 1.62 V cold corners an input 25 mV from the tap in the previous cycle (0.8 V against the bottom tap, 1.2 V against the top tap) saturates the preamplifier to only about 0.8 V of difference, with the low output at 0.62 V. With the body effect at that source the sensor stays off, no pull-down runs, and the gate stalls with the common mode far above its balance.

Runs of `signoff sim build/eq.toml decision --corner ss_cold -j 2` on the cells of commit 87afd89 (scratch configuration with the schematic slice and today's drawn wiring as lumped capacitors, private copy of the decision bench with the equalizer figures):

| Case, ss_cold | Old sign when EQS ends | Common mode against balance |
|---|---|---|
| 1.2 V before the tap minus 2 mV, vcm 0.825 V | -13 to -15 mV (new sign) | -92 to -105 mV |
| 0.8 V before the tap plus 2 mV, vcm 0.825 V | 114 to 116 mV | +316 mV |
| 1.2 V before the tap minus 2 mV, vcm 1.175 V | 175 mV | +274 mV |
| held 2 mV | | -1 to -5 mV |

So recovery_time_ns is not measured at ss_cold, the wrong sign being decided in the 25 mV case.

### Attempts

All on the same bench at ss_cold and ss_hot.

| Sensor | Result |
|---|---|
| NMOS differential pair, PBIAS-gated PMOS loads switched at the source | PBIAS kicked by the loads' gates, held common mode 50 mV low at ss_hot after the pulse |
| Same pair, loads mirrored from an NBIAS unit, loads under half the tail | tail starves, both drains low, the sensor never fires |
| Cross NMOS sensor, restore gated by EQB | sensor node floats between pulses, held slices pulled 290 to 400 mV below balance on the first pulse |
| Cross NMOS sensor, restore always on, P8 0.84/0.5 um | old sign 120 to 170 mV at ss_cold in every full-scale case |
| Cross NMOS sensor, restore always on, P8 4/0.15 um (kept) | full-scale cases met where the sensor fires, 25 mV cases not |

### Second pass: figures on the extracted slice

The scratch bench of the first cut modelled the drawn wiring as lumped capacitors and did not reproduce the extracted baseline (decision time 0.79 against 0.91 ns at ss_cold). The second pass evaluates the cells on a copy of the extracted slice of the first cut instead. The saarl_slice subcircuit is taken from the decision run of `signoff sim signoff/saarl.toml decision --corner ss_cold -j 2` at commit b93cfd7 (with its layout rebuilt by `make layout`). The old delay chain (EQDELAY and EQLATE inverters, stop switches, old pull-downs) and M15, M16 are deleted from it, together with the wiring capacitors of EQDELAY and EQLATE. The equalizer devices and M15, M16 of the cells are then added with their nets renamed, plus 1 to 1.5 fF of estimated wiring on each new net. The configuration is build/eq2/eq2.toml (build/eq2/eq2x.toml for the crossings), with the decision deck of the first cut and the generator build/eq2/gen.py, all outside git.

On the first cut itself this extracted slice recovers at every corner run (`signoff sim signoff/saarl.toml decision -j 2`, b93cfd7):

| Corner | EQS width (ns) | decision_time_ns | recovery_time_ns |
|---|---|---|---|
| tt | 0.51 | 0.71 / 0.70 | 0.86 / 0.78 |
| ss_cold | 0.90 | 0.91 / 0.98 | 0.97 / 0.99 |
| ff_hot | 0.41 | 0.70 / 0.69 | 0.71 / 0.70 |

With the cells of commit 5d4fd8c (first cut) added, `build/eq2/run.sh b0 CORNER` (`signoff sim build/eq2/eq2.toml decision --corner CORNER -j 2`, crossings with eq2x.toml) gives, for vcm 0.825 / 1.175 V:

| Corner | EQS start (ns) | Width (ns) | EQS end to CLKS (ns) | Held CM vs balance (mV) | Old sign after full scale (mV) | after alternating (mV) | Latch node margin (ns) | Decision held / alt (ns) | Recovery (ns) | vm_margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.21 | 0.47 | 1.44 | -26 / -24 | 0.3 / 0.3 | 1.3 / 1.4 | 0.063 | 0.78, 0.73 / 0.86, 0.77 | none / none | 0.051 / 0.066 |
| ss_cold | 0.30 | 0.60 | 1.26 | -1 / -4 | 96 / 167 | 2.4 / 2.0 | 0.046 | 1.08, 0.96 / none, 1.16 | none / none | 0.051 / 0.066 |
| ss_hot | 0.28 | 0.70 | 1.19 | -33 / -30 | 0.1 / 0.1 | 0.1 / 0.1 | 0.185 | 1.27, 1.17 / 1.32, 1.19 | none / none | 0.111 / 0.124 |
| ff_cold | 0.16 | 0.34 | 1.60 | -28 / -27 | 0.6 / 0.6 | 1.7 / 1.8 | 0.002 | 0.50, 0.48 / 0.55, 0.52 | none / none | 0.006 / 0.022 |
| ff_hot | 0.16 | 0.42 | 1.52 | -82 / -77 | 0.3 / 0.3 | 0.3 / 0.2 | 0.055 | 0.71, 0.69 / 0.72, 0.70 | 0.77 / none | 0.095 / 0.111 |
| fs_1v62_cold | 0.24 | 0.51 | 1.39 | -6 / -8 | 0.8 / 1.7 | 30 / 17 | 0.072 | 0.80, 0.76 / none, none | none / none | 0.079 / 0.094 |
| sf_1v62_cold | 0.29 | 0.54 | 1.33 | -6 / -6 | 39 / 21 (new sign) | 1.8 / 1.3 | 0.028 | 0.82, 0.90 / 0.92, 0.98 | 0.84 / none | 0.014 / 0.014 |
| ss_1v98_cold | 0.20 | 0.42 | 1.49 | -9 / -10 | 0.5 / 0.6 | 5.5 / 4.3 | 0.026 | 0.85, 0.64 / none, none | none / none | 0.022 / 0.043 |

The first cut therefore loses the recovery case almost everywhere on the extracted slice, and the decision time at ss_hot (1.27 ns held, 1.32 ns alternating) exceeds 1.2 ns.

### Why the difference alone does not stop the pull-down

At tt the recovery case fails although no old sign is left. After the 0.8 V cycle at vcm 0.825 V the outputs sit at 1.62 and 0.98 V when EQ rises. The gate shorts them at their mean, both halves conduct there, and the difference is gone within 0.3 ns, but the common mode is 1.26 to 1.30 V against a balance of 1.08 V (run b0, tt). No pull-down has run, since the lvt sensor needs about 0.7 V of difference. With PREP and PREN 0.2 V high, M9 and M10 have about 0.5 V of Vsg and the latch is decided by its own mismatch, so the wrong side falls. The common mode relaxes with a time constant of several ns, because the loads carry only 5 uA.

This also breaks the offset bench. Its first pulse follows an operating point with the search step applied, so the outputs start 0.3 to 0.6 V apart and are shorted at a high common mode. `signoff sim build/eq2/eq2.toml offset --corner tt -j 2` on 5d4fd8c gives no trip point inside +-32 mV in 16 (bottom tap) and 9 (top tap) of 30 samples, and at ss_cold in 17 and 9. Without the sensor and pull-downs in the slice it is still 14 and 7 at tt, so the sensor does not cause it. In sample 2 at tt the slice decides the same way for +24 mV and -24 mV with 110 mV of either sign on PREP and PREN, at a common mode of 1.28 V. The first cut gives 4.15 and 4.11 mV at tt on the same bench (`signoff sim signoff/saarl.toml offset --corner tt -j 2`, b93cfd7), with the old pull-down running the whole pulse.

A detector that stops the pull-down once the gate has removed the difference has the same gap wherever the NMOS half conducts at the shorted level (tt, the fast corners and the 1.98 V corners). The charge to remove is set by how far the mean of the two outputs lies above the balance, not by their difference. The difference can only tell a slice that needs it from a held one.

### Held common mode at ff_hot

The -77 to -82 mV at ff_hot is an artefact of the instant of measurement. EQ falls first and pulls both outputs down through the NMOS half and the EQ-gated switches, and EQB follows about 0.1 ns later through P9 and lifts them through the 24 um of P7 (run b0, ff_hot, xplus at 4.55 to 4.80 ns: 1.46 V when EQS crosses mid-supply, 1.54 V once EQB is high, balance 1.52 V). During the pulse the common mode also falls about 50 mV while P7 is on, which is its channel charge. EQB from the clock driver (no skew) or a smaller P7 would move the figure, and neither was tried.

### Detector with gain: attempts

All on a standalone ngspice deck at ss_cold (kit ss, 1.62 V, -40 C, res and cap high, the bias block on 20 uA), with OUTP and OUTN forced 0.04 to 0.8 V apart about 0.9 V and EQ a 0.6 ns pulse, then in the decision bench of build/eq2 (runs a1 to a3 at ss_cold) with the cells changed in the worktree and not committed.

| Detector | Result |
|---|---|
| lvt pair w=1 on a 20 uA tail (two B1 units and an EQ switch), PMOS diode loads 1/0.15 um, copies twice the diode into sinks of three B1 units, NOR and inverter to PULL (run a1) | PULL never rises, also for 0.8 V of difference. At 1.62 V and -40 C the diode needs 1.0 to 1.15 V of Vsg (its threshold is 0.87 to 0.9 V), so the copy at a lower Vds gives only 0.8 of the diode current and the copy node sits at the sink's current with 5 uA or less to move it |
| Same with PMOS at 0.25 um, or tail 40 uA and sink 30 uA, or pair 0.42 um | the copy node moves at about 1 V/ns and has not crossed the NOR threshold (0.85 to 0.9 V in these runs, lvt NMOS) 0.5 ns after EQ rises. The diode nodes also need 0.15 to 0.25 ns to fall from their rest level (about 1.32 V) to the operating level |
| Ratio detector: the copy of one side against the other side of a second pair with three times the tail (60 uA), so that the net current is the whole copy current (runs a2, a3) | the second pair's drains are the high-impedance copy nodes, so the side of that pair whose node is low cannot take its share, its tail falls and the other side sinks everything. The copy node stays below 0.16 V with 0.4 V of difference. With its nodes cleared on EQB the detector was also held off for the first 0.2 ns, because EQB follows EQ slowly |

A current comparator in this form moves its node with (1 - f) times the copy current for a threshold at a share f of the tail, so at f = 0.75 a copy node of about 5 fF needs 40 uA or more of copy current to cross a gate threshold within 0.1 ns. That is 80 to 100 uA a slice during every pulse, held slices included (about 0.3 mW over fifteen slices at tt, estimate).

### Next step

The pull-down should stop on the common mode against the balance, for example on a comparison of the mean of PREP and PREN with a balance level that a replica of the preamplifier half in the bias block provides, gated by EQ. A difference flag then only keeps held slices out of it. The measure of the held common mode when EQS ends should also name whether it is taken before or after EQB has risen.
