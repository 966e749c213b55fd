# Crossings

The five corners of the locked limits are tt, ss (1.08 V, -20 C), ff (1.32 V, 85 C), sf
(1.08 V, -20 C) and fs (1.08 V, 85 C); slow and cold is the ss corner itself. Each block's
shortest bench was run once, outside CI, at the crossings beyond them, by `make crossings`
(`signoff sim benches/crossings.toml rsnm drv sa_offset array_block header_block -j 3`) on
commit 10a3a5f's circuits and layout, 30 CPU minutes in all. rsnm, drv and sa_offset simulate
schematics (half-cells, cells, one column and sense amplifier); array_block and header_block
simulate the extracted array and header. The rows there repeat the limits
of the specification and of our own rows unchanged.

| Crossing | Process | Supply | Temperature | Resistors, capacitors |
| --- | --- | --- | --- | --- |
| ss_hot: slow and hot | ss | 1.08 V | 85 C | wcs |
| ff_hot_low: fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| ff_cold: fast and cold | ff | 1.32 V | -20 C | bcs |
| ss_bcs: passives against transistors | ss | 1.08 V | -20 C | bcs |
| ff_wcs: passives against transistors | ff | 1.32 V | 85 C | wcs |

The read-stability rows hold the half-cells at 1.08 V at every corner (their `at`), so at ff_cold
and ff_wcs that bench runs at 1.08 V, and ff_wcs repeats ff_hot_low there: the half-cells carry
no kit resistor or capacitor.

| Bench and figure | Limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs |
| --- | --- | --- | --- | --- | --- | --- |
| rsnm q0_mv, worst of 16 | at least 90 | 212.39 | 178.59 | 198.57 | 225.41 | 178.59 |
| rsnm q1_mv, worst of 16 | at least 90 | 210.07 | 176.43 | 197.01 | 224.69 | 176.43 |
| drv q0_v, worst of 16 (stretch) | at most 0.5 | 0.15 | 0.15 | 0.12 | 0.12 | 0.15 |
| drv q1_v, worst of 16 (stretch) | at most 0.5 | 0.16 | 0.15 | 0.13 | 0.12 | 0.15 |
| sa_offset offset sigma, 30 samples (mV) | at most 10 | 4.67 | 5.50 | 5.43 | 4.91 | 6.83 |
| sa_offset resolve_ns | at most 0.9 | 0.735 | 0.504 | 0.315 | 0.715 | 0.369 |
| array_block split_ns | at most 0.4 | 0.082 | 0.048 | 0.027 | 0.080 | 0.030 |
| header_block recovery_ns | at most 15 | 4.10 | 2.45 | 1.64 | 3.89 | 1.78 |
| header_block clamp_v (no limit) | | 0.655 | 0.758 | 0.924 | 0.600 | 0.981 |

Every row holds at every crossing, and no block stopped working. The drv rows come from a later
run of the drv bench alone with its tightened solver tolerances (`signoff sim
benches/crossings.toml drv --corner ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs --samples 16`, run
build/h_drv/final_crossings), in which every sample finishes. The drv bench holds its bitlines
at VDD, not at VSS as in sleep. At ss_bcs every sample keeps its data through the 200 us hold at
the staircase's lowest step, 0.12 V, which is the lowest step held rather than a retention
voltage. The header rows are those of commit 10a3a5f's
header, before its clamp was lengthened and its VPERI switch made 0.18 um long, and have not been
rerun at the crossings.
