# Latch: Vm at ff_cold against the ss_hot decision

## What failed

The metastable level sat 0.022 to 0.029 V above mid-supply at ff_cold on the extracted slice of the first cut (`signoff sim signoff/saarl.toml decision --corner ff_cold -j 2`, commit 0a55fe6), against the 0.1 V of design review DR7. Every change that lifted it at ff_cold also slowed the ss_hot decision, or lost the recovery case.

The runs below use the decision bench at 250 MS/s on the schematic slice with the first cut's drawn wiring added as capacitors (a copy of the configuration without the slice's layout entry), so that the bench follows the cells. On the first cut's cells this model reads Vm 0.017 V higher and the decision 23 ps shorter at ff_cold than the extracted slice. Each row lists vcm 0.825 V, then 1.175 V.

| Variant | Vm - VDD/2, ff_cold | Decision, ss_hot | Recovery, ss_hot | Recovery, ff_cold |
|---|---|---|---|---|
| The first cut's cells | 0.039, 0.047 V | 1.076, 1.066 ns | 1.129, 1.121 ns | 0.519, 0.497 ns |
| Loads at 0.16 um only | 0.007, 0.013 V | 1.113, 1.093 ns | 1.165, 1.156 ns | 0.563, 0.524 ns |
| Loads 0.16 um, M9 and M10 fingers 1.4 um (A) | 0.033, 0.039 V | 1.113, 1.100 ns | 1.175, 1.170 ns | 0.615, 0.554 ns |
| A, M11 and M12 3 um | 0.042, 0.048 V | 1.120, 1.108 ns | 1.183, 1.178 ns | 0.648, 0.562 ns |
| A, M17 4 um | 0.082, 0.088 V | 1.206, 1.195 ns | 1.262, 1.257 ns | 0.653, 0.591 ns |
| A, M13 and M14 8/0.6 um | 0.102, 0.110 V | 1.282, 1.269 ns | 1.327, 1.321 ns | 0.606, 0.580 ns |
| A, M13 and M14 16/0.6 um | -0.001, 0.001 V | 1.046, 1.035 ns | 1.150, 1.145 ns | none, none |
| A, keepers 5/0.4 um | 0.055, 0.060 V | 1.122, 1.110 ns | 1.198, 1.193 ns | 0.662, 0.572 ns |
| A, keepers 6/0.5 um | 0.063, 0.067 V | 1.111, 1.101 ns | 1.217, 1.213 ns | none, 0.590 ns |
| A, keepers 8/0.6 um | 0.101, 0.103 V | 1.118, 1.113 ns | 1.373, 1.380 ns | none, 0.631 ns |
| A, keepers 8/0.6 um, turn-off inverters twice as wide | 0.079, 0.081 V | 1.138, 1.129 ns | 1.236, 1.231 ns | none, 0.617 ns |
| A, keepers 5/0.3 um (B) | 0.101, 0.106 V | 1.188, 1.175 ns | 1.248, 1.243 ns | 0.631, 0.572 ns |
| B, M13 and M14 10/0.5 um (taken) | 0.122, 0.128 V | 1.121, 1.108 ns | 1.163, 1.159 ns | 0.544, 0.512 ns |

## Cause

Vm is where M13 carries what M9, the keeper and M11 supply, so it rises with the pull-up current or with a weaker pull-down. At ss_hot Vm is already 0.16 to 0.2 V above mid-supply, and the same change lifts it further there. The losing node then has further to fall past the first buffer, and the keeper, whose gate sits near VSS, works in triode at ss_hot and opposes the fall until its turn-off inverter switches. A weaker M17 or a narrower M13 also limits the losing node's fall. A wider M13 is faster but pulls Vm down.

The long keepers (8/0.6 um) lift Vm at ff_cold without slowing the ss_hot decision, because their lower overdrive keeps them nearer saturation at ss_hot. They lost the full-scale recovery at ff_cold with vcm 0.825 V. A rerun with the preamplifier and latch nodes saved showed 2.6 mV of the new sign between PREP and PREN at the CLKS edge, against 3.9 mV in variant A, and a latch-side imbalance of 1.7 mV toward the old loser during the common-mode fall, so the old sign won.

## Fix on the schematic model

Keepers of 5/0.3 um and M13, M14 of 10/0.5 um. The shorter M13 has the same W/L, so the same gm at the same current, with a third less gate area on the latch nodes. That takes back most of the ss_hot time the stronger keepers cost and raises Vm a little more through its higher threshold. The cost is about 20% more M13, M14 mismatch at the input (the share scales with 1/L at a fixed W/L and current), and more keeper current until the decision.

## On the extracted slice

The layout was then redrawn with each variant and the decision bench run on the extracted slice (`signoff sim signoff/saarl.toml decision --corner C -j 2` on copies of commit 6b2240f with the change named, loads at 0.16 um in every row). Worst of both taps and both histories at 250 MS/s.

| Variant | Decision, ss_hot | Recovery, ss_hot | Vm - VDD/2, ff_cold |
|---|---|---|---|
| Keepers 5/0.3 um, M9 fingers 1.4 um, M13 10/0.5 um (the model's fix) | 1.198 ns | 1.249 ns | 0.105 V |
| Keepers 3.5/0.3 um, M9 fingers 1.4 um, M13 10/0.5 um | 1.112 ns | 1.165 ns | 0.038 V |
| Keepers 3.5/0.3 um, M9 fingers 1.4 um, M13 12/0.6 um | 1.217 ns | 1.296 ns | 0.026 V |
| Keepers 3.5/0.3 um, M9 fingers 2.1 um, M13 10/0.5 um (taken, commit d462216) | 1.178 ns | 1.248 ns | 0.074 V |

On the extracted slice the stronger keepers cost 86 ps at ss_hot, twice what the model showed, and left the main figure 2 ps inside its limit. We kept the keepers at 3.5 um. The bottom-tap offset then needed M9 and M10 in 2.1 um fingers (design-failure note on the M9, M10 current), which took back 66 ps and lifted Vm to 0.074 V above mid-supply at ff_cold, still short of the 0.1 V of design review DR7, so the row stays in `signoff/pending`.
