# devnap

devnap is a 256-bit single-port SRAM hard macro for IHP SG13G2, built for a wearable chip that
sleeps between sensor bursts. It holds 32 words of 8 bits in a 16 x 16 array of our own 6T cells.
The array and the last wordline stage sit on their own rail, VCELL, behind a segmented PMOS
header. In sleep a long diode-connected PMOS clamps VCELL below VDD, always-on
NMOS devices pull the periphery rail (VPERI) and every bitline to VSS, and the always-on
sequencer holds the wordlines and DOUT low with ISO. Its main figure is wake-up: a stored
checkerboard must read back correctly within 150 ns of SLEEP release at every corner.

Three sleep modes share the header. In retention sleep the clamp holds VCELL. With SD high
as well, the clamp's series switch opens and VCELL falls to VSS (shutdown, data lost). With
TEST_EN high, the clamp is cut and a switch connects VCELL to the VCELL_TEST pin, so that a
tester can hold the cell rail at a screen level (rail test). SD and TEST_EN act only while
HDR_EN is low. SETTLE sets the settle edges after wake (N_s = SETTLE), and SETTLE = 0 releases
ISO and READY at the falling edge after E1, so the first read is accepted at E2.

```
 VDD (always on) --+--------------------------------------------------------------
                   |
   +---------------+------------+  HDR_EN  +---------------------------+
   | header                     |<---------| sequencer (kit cells)     |<-- SLEEP, RST_N,
   | VCELL: 4 PMOS segments,    |  CUT     | sleep entry, settle count |    SETTLE[1:0], CLK,
   |   diode PMOS clamp and     |<---------| HDR_EN, ISO_N, READY,     |    SD, TEST_EN
   |   its cut switch, the      |  TEST    | CUT, TEST                 |--> READY
   |   VCELL_TEST switch        |<---------+-------------+-------------+
   | VPERI: PMOS switch and     |  ISO_N                 | ISO (always-on inverter), READY
   |   sleep pull-down (PD)     |<-- VCELL_TEST          v
   +------+--------------+------+
          | VCELL        | VPERI, PD
   +------+---------------+  +---------------+   +-----------------+
   | rowdec (VPERI)       |  | array 16 x 16 |   | control (VPERI) |<-- CLK, CS, WE,
   | NAND-NOR decode,     |WL| 6T cells of   |   | input latches,  |    ADDR[4:0], DIN[7:0]
   | last WL stage: NOR   |->| two half-cells|   | self-timed WL   |
   | with ISO, on VCELL   |  | on VCELL      |   | pulse, SAE      |
   +----------------------+  +-------+-------+   +-----------------+
                                     | BL, BLB x 16
                   +-----------------+--------------------------+
                   | column x 8 (VPERI): precharge, equalise,    |
                   | 2:1 mux (PMOS read, NMOS write), NMOS       |
                   | write driver, bitline sleep pull-downs (PD) |
                   +-----------------+--------------------------+
                                     | SAIN, SAINB x 8
                   +-----------------+--------------------------+
                   | senseamp x 8 (VPERI): StrongARM, untrimmed, |--> DOUT[7:0] through an
                   | output latch cleared by ISO                 |    always-on NOR, low while ISO
                   +---------------------------------------------+
```
## Results

The array and header are drawn (layout/devnap_layout.py) and pass DRC and LVS in signoff. The
march, sequence, sleep, shutdown wake, power and rail-test benches simulate their extracted
netlists, and the other blocks as schematics with estimated wire loads. The access bench
simulates the extracted header and a reduced view of the extracted array (benches/access_view.py):
row 15 and columns 14 and 15, the columns of bit 7 at the far end of the wordlines, keep their
cells, and every other tile keeps its two access devices and all its parasitic capacitance, so
that it loads its wordline and bitlines as drawn. rsnm and drv simulate the schematic half-cell
and cell, sa_offset the schematic column and sense amplifier, rowdec_hold the schematic row
driver, and array_block and header_block the extracted array and header alone. The real-number
model (model/devnap_model.sv) takes its parameters from block benches of the extracted header
and array, which the model bench runs at the same corner before it runs the model in Icarus and
the transistor wakes and rail test.

Every figure below comes from the CI run of commit 4a1777a (SIGNOFF PASS on devnap, 52 of 52
rows and 5 of 5 planted faults), or from the run that it names. What is not met, or not built,
is listed in signoff/pending, and CI prints that list.

| Row | Limit | Figure | Corners | Run |
| --- | --- | --- | --- | --- |
| function_typical | 0 bits | 0 bits of 256 | tt | march at tt |
| function | 0 bits | 0 at tt, ss, ff, sf and fs | all | march at each corner |
| wordline_glitch (own) | 100 mV | 12.1 tt, 9.2 ss, 17.9 ff, 12.7 sf, 10.1 fs | all | as function |
| read_dip (own) | 25 % | 2.24 tt, 1.81 ss, 2.28 ff, 1.66 sf, 2.51 fs | all | as function |
| address_alias (own) | 0 bits | 0 of 256 cells, from their storage nodes after every address is written with its own word | tt | power at tt |
| data_bit_order (own) | 0 bits | 0 bits in the ten reads of the inverse words | tt | power at tt |
| wake | 150 ns | worst 82.62 ns (ss sample 1); tt 81.78, ff 81.39, fs 82.35, sf 82.15 | all, 2 samples | sequence at each corner, both patterns |
| wake_read | 0 bits | 0 in every run | all, 2 samples | as wake |
| retention | 0 bits | 0 of 256 cells in every run, checkerboard and inverse | all, 2 samples | as wake |
| retention_window_settled, sleep_rails_settled (own) | 10 mV | worst 0.10 mV (sf sample 1); 0.00 tt, 0.01 ss, 0.01 ff, 0.00 fs | all, 2 samples | as wake |
| first_read_split (own) | 100 mV | worst 299.7 mV (ss sample 2); 452.9 tt, 616.2 ff, 389.5 fs, 365.8 sf | all, 2 samples | as wake |
| pull_down_release (own) | 0 ns | worst 0.137 ns (ff sample 2); 0.223 tt, 0.377 ss, 0.311 fs, 0.259 sf | all, 2 samples | as wake |
| wake_inrush (own) | 2 mA | worst 1.428 mA (ff sample 1); 1.274 tt, 0.844 ss, 0.882 fs, 0.951 sf | all, 2 samples | as wake |
| fast_wake (own) | 43 ns | worst 42.62 ns (ss sample 1); 41.77 tt, 41.39 ff, 42.34 fs, 42.15 sf | all, 2 samples | as wake |
| fast_wake_read (own) | 0 bits | 0 in every run | all, 2 samples | as wake |
| fast_wake_iso_release (own) | 80 % | lowest 97.48 % (ff sample 2) | all, 2 samples | as wake |
| fast_wake_rails (own) | 95 % | lowest 99.99 % (ff) | all, 2 samples | as wake |
| sleep_current | 1.0 uA | 0.701 uA | ff | sleep at ff |
| sleep_current_settled (own) | 10 mV | 0.01 mV | ff | sleep at ff |
| sleep_current_mismatch (own) | 0.85 uA | worst 0.754 uA (sample 6) of eight, from 0.723 | ff, 8 samples | sleep at ff |
| shutdown_current (own) | 0.35 uA | 0.321 uA | ff | sleep at ff |
| shutdown_settled (own) | 10 mV | 0.0003 mV | ff | sleep at ff |
| shutdown_inrush (own) | 2 mA | 1.704 mA | ff | shutdown_wake at ff |
| rail_test_hold (own) | 0 bits | 0 of 256 at tt, ss and ff | tt, ss, ff | railtest at each corner |
| rail_test_tracking (own) | 10 mV | 0.62 tt, 2.10 ss, 0.29 ff | tt, ss, ff | as rail_test_hold |
| rail_test_floor_level (own) | 60 mV | 50.28 tt, 50.33 ss, 50.50 ff | tt, ss, ff | as rail_test_hold |
| rail_test_floor (own) | at least 1 bit | 256 tt, 11 ss, 256 ff of 256 | tt, ss, ff | as rail_test_hold |
| read_access | 5 ns | 2.762 ns at -20 C, 2.960 ns at 85 C | ss | access at ss on the reduced array view, `--at temp=-20` and `temp=85` |
| access_split (own) | 100 mV | 330 mV at -20 C, 389 mV at 85 C | ss | as read_access |
| access_errors (own) | 0 bits | 0 at both temperatures | ss | as read_access |
| sense_margin (own) | 0.5 ns | 0.659 ns at -20 C, 0.863 ns at 85 C | ss | as read_access |
| row_driver_hold (own) | 80 % | 56.8 tt, 54.0 ss, 60.7 ff, 58.6 sf, 54.0 fs | all | rowdec_hold at each corner |
| active_power | 300 uW | 138.9 uW | tt | power at tt |
| read_stability_q0, q1 | 90 mV | worst of 16 samples at 1.08 V: 172.8 and 170.7 mV (fs) | all | rsnm at every corner |
| retention_voltage_q0, q1 (stretch) | 0.5 V | bitlines at VDD, not at VSS as in sleep; worst of 16: 0.22 and 0.23 V (fs samples 2 and 11); 0.14 and 0.15 tt, 0.15 and 0.15 ff; every sample at ss and sf keeps its data at the lowest step, 0.12 V, through that step's 200 us hold | all | drv at every corner |
| sense_offset_sigma (own) | 10 mV | worst 6.98 mV (ff, 30 samples) | all | sa_offset at every corner |
| sense_resolve (own) | 0.9 ns | 0.711 ns at -20 C, 0.737 ns at 85 C | ss | sa_offset |
| model_agreement | 15 % | 0.17 % (model 81.66 ns, extracted transistors 81.80 ns, SETTLE = 2) | tt | model at tt |
| model_recovery (own) | 15 % | 6.37 % (model 2.121 ns, transistors 2.265 ns, HDR_EN to VCELL at 95 %) | tt | as model_agreement |
| model_clamp (own) | 15 % | 0.17 % (model 0.8262 V, transistors 0.8276 V) | tt | as model_agreement |
| model_fast_wake (own) | 15 % | 0.32 % (model 41.66 ns, transistors 41.79 ns, SETTLE = 0) | tt | as model_agreement |
| model_rail_test (own) | 0 words | 0 (all 32 held at 0.5 V and all 32 lost at 50 mV, in both) | tt | as model_agreement |
| sequencer_bench, sequencer_bench_ran | 0 failures | 0 failures in 106,285 checks | | `make seq_bench` |
| sequencer_reset | 0 unknowns | 0 | | `make seq_reset` |
| sequencer_route, derate, setup and hold | 0, 5 %, 0 ns | 0 violations, 5 % derate; setup slack 3.767 and hold slack 0.166 ns slow, 3.914 and 0.122 ns fast, at an 8 ns CLK high time | | `make seq_flow` |
| bitline_split (array, own) | 0.4 ns | 0.080 ns worst (ss), extracted array | tt, ss, ff | `signoff run signoff/devnap_array.toml`, CI run of 6bb5d4b; the array has not changed since |
| vcell_recovery (header, own) | 15 ns | 4.87 ns worst (ss), extracted header | tt, ss, ff | `signoff run signoff/devnap_header.toml` on this commit's header |
| vcell_recovery_shutdown (header, own) | 15 ns | 5.45 ns worst (ss) | tt, ss, ff | as vcell_recovery |
| cell_feed_inrush_shutdown (header, own) | 2 mA | 0.616 mA worst (ff) | tt, ss, ff | as vcell_recovery |
| port_hold (header, own) | 10 mV | 5.86 mV worst (ss), VCELL_TEST from 0.1 V to VDD with 1 uA drawn | tt, ss, ff | as vcell_recovery |
| port_leakage (header, own) | 20 nA | 9.52 nA | ff | as vcell_recovery |
| array and header layout | DRC 0, LVS match | DRC and LVS pass; 2,647.7 and 2,260.3 um2; our LU.b and wide-metal rules 0 violations | | the two configurations above, `make rules` |

The sequence runs also print the wake's recovery (HDR_EN to VCELL at 95% of VDD), at most
3.70 ns (fs), and the peak VDD current of a read, at most 2.76 mA (ff sample 1), beside the
wake's 1.43 mA. In the wakes and first reads VCELL rises above VDD by at most 38.0 mV at tt,
39.7 at ss, 36.2 at ff, 35.1 at sf and 29.6 at fs, and a selected wordline by at most 41.1, 44.4,
34.7, 45.5 and 32.6 mV; the cause and why it is left are in the notes on design failures. The
sleeping macro's clamp holds VCELL at 0.819 to 0.821 V at tt, 0.447 to 0.457 V at ff, 0.781 to
0.783 V at sf, 0.685 V at ss and 0.388 to 0.396 V at fs over both samples and both patterns. That
is at least 0.15 V above the drv bench's worst level at every corner, taken on schematic cells
with the bitlines at VDD (0.23 V at fs, and at ss and sf the lowest step held, 0.12 V). Against
the rail-test screen of the extracted array and header at the sleep bias, bitlines at VSS, whose
worst seed at fs keeps every cell down to 0.275 V and no lower (run build/runs/screen_tol), the
sleeping rail at fs is 0.11 to 0.12 V above the worst cell.
The crossings beyond the five corners are in doc/crossings.md.

## Sleep current by domain

The sleep bench at ff (1.32 V, 85 C) feeds each domain from its own source, starting from the
operating point of the sleeping macro. Its retention window takes 10 to 30 us of sleep on the
clamp, and its shutdown window the last 20 us of a 100 us shutdown. The clamp holds VCELL at
0.486 V in retention, VCELL falls to 7 mV in shutdown, and VPERI and the bitlines sit at 0 V in
both (CI run of commit 4a1777a).

| Domain | Source in the bench | Retention | Shutdown |
| --- | --- | --- | --- |
| array on VCELL, through the clamp or the off segments | cell feed of the header | 0.402 uA | 0.022 uA |
| periphery through the off VPERI switch | periphery feed | 0.049 uA | 0.049 uA |
| always on: sequencer | its own supply | 0.159 uA | 0.159 uA |
| always on: header and mode drivers, pull-down enable, ISO and DOUT gates | VDD | 0.090 uA | 0.090 uA |
| total | | 0.701 uA | 0.321 uA |

Over eight fixed-seed mismatch samples the retention current ranges from 0.723 to 0.754 uA
(sample 6), against the architecture's 0.85 uA. The off VCELL_TEST switch, with VCELL_TEST at
VSS, is in the cell feed's share; the header bench puts it at 9.5 nA at ff.

## Set-up

The project needs the `signoff` command, which judges every figure against the specification.
Only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice with the kit's OSDI
models, Yosys with read_slang, Icarus Verilog, KLayout, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make sequence` | the main job: synthesises the sequencer, draws the array and header, and runs the sequence bench at the typical corner on their extracted netlists, two mismatch samples of about 11 CPU minutes each (the checkerboard run and the inverse run) |
| `make test` | the pytest tests of the measurement scripts, the netlister, the layout rule script and the flow report reader |

`make setup_hold` bisects setup at ss (-20 and 85 C) and hold at ff on the access bench's netlist (about 47 CPU minutes), `make settle` runs the transistor wake at SETTLE 0 to 3 at tt and ss (about 27 CPU minutes), both outside CI and written into the datasheet. `make screen` runs the rail-test screen at the five
corners, eight seeds and both patterns (about 190 CPU minutes), the drv bench beside it and the
whole-macro wake and read-back after a screen at tt (about 31 CPU minutes), outside CI. `make BENCH CORNER=ss` runs any other bench at one corner, `make layout rules` draws the core and
measures our two layout rules on it, and `make crossings` runs each block's shortest bench at the
crossings beyond the five corners (doc/crossings.md). `.ci/run` builds everything, runs `signoff
run` on each configuration in signoff/, runs `make test` and prints signoff/pending.

The CI run of commit 4a1777a, in a clean clone with an empty HOME and an otherwise empty
environment, passed: SIGNOFF PASS on devnap (52 of 52 rows, 5 of 5 planted faults caught),
SIGNOFF OPEN on the array and header for their four 'tool:' rows alone, and 420 tests passed. It
took 47.8 minutes of wall time and 311.4 CPU minutes (user and system time of `.ci/run`),
against budgets of 60 minutes and 400 CPU minutes.

The CI run of commit 60d6c8f, which changed documents and one comment of the drv deck and no
circuit, passed in the same way (52 of 52 rows, 5 of 5 planted faults, 420 tests) but took 93.6
minutes of wall time and 623.1 CPU minutes, over both budgets. Its host ran every bench 1.7 to
2.1 times as long a run: march 215 CPU minutes (105 in the run of 4a1777a), sequence 222 (109),
drv 31 (18), power 29 (16), sa_offset 27 (15) and sleep 20 (10), read as run durations as in the
bench table, and the planted faults 12.8 minutes of wall time (6.5). On that host a drv run at fs
took 17.5 s alone and 23 s with eight at once (runs build/runs/calib_drv_j1 and calib_drv_j8),
against about 14 s in the run of 4a1777a. The bench table keeps the times of 4a1777a, and
signoff/pending holds the overrun (ci_budget).

## Benches

CPU time is for one run, read as its duration in the CI run of commit 4a1777a, where signoff
ran one run a core (ngspice with one thread), so each run had a core of its own. The new rows of
the modes ride on the sequence bench (the second wake at SETTLE = 0, its inrush and levels), on
the sleep bench (shutdown and the mismatch samples), and on three small benches of their own
(shutdown_wake, railtest and rowdec_hold). They fit because the sequence bench no longer writes
the inverse: its 32 writes had taken three quarters of a run's time points, and at reltol 2.5e-4
at every corner the ten runs would have taken about 240 CPU minutes. The bench now runs its deck
twice a sample, once from the operating point holding the checkerboard and once from the one
holding the inverse, each through both sleeps and wakes, in 110 CPU minutes for the ten samples
(the notes on design failures).

| Bench | Netlist | Runs in CI | CPU a run |
| --- | --- | --- | --- |
| march | whole macro, extracted array and header, sequencer as kit cells, 67 cycles; reltol 5e-4 at ss and sf (1.08 V, -20 C), ngspice's default 1e-3 at tt, ff and fs | 5 corners | 17.8 (fs) to 19.1 min (ff) at 1e-3, 24.3 and 25.0 min at sf and ss |
| sequence | whole macro, extracted array and header, sequencer RTL through d_cosim, 13 clock edges: the 5 us window from the operating point, a wake at SETTLE = 2 and two reads, sleep entry, 2 ms of sleep and a wake at SETTLE = 0 with an 8 ns CLK high time and two reads; run once holding the checkerboard and once holding the inverse; reltol 2.5e-4 | 5 corners x 2 samples | 9.5 (ff) to 12.7 min (ss) for both runs, about half each |
| sleep | whole macro, one source a domain, from the sleeping operating point: 30 us of retention, then 100 us of shutdown, clock stopped | ff, and 8 mismatch samples at ff | 0.8 to 1.3 min |
| shutdown_wake | the sleep deck's run, then the wake from shutdown (5 cycles) | ff | 2.5 min |
| power | whole macro, 57 cycles: {~ADDR[2:0], ADDR[4:0]} written to all 32 words and checked on every cell's storage nodes, then ten write-read pairs of the inverse words | tt | 16.1 min |
| access | whole macro with the extracted header and the reduced array (row 15 and columns 14 and 15 as cells, the other 210 tiles as their access devices and parasitics), 9 cycles in the critical row | ss at -20 and 85 C | 2.7 and 2.8 min |
| railtest | extracted header and array asleep with the clock stopped, columns and wordline drivers' last stages as schematics; VCELL_TEST holds 0.5 V for 5 us and 50 mV for 300 us | tt, ss, ff | 0.5 to 0.6 min |
| rowdec_hold | one row driver, DC sweep of VPERI | 5 corners | about 2 s |
| model | header DC, port DC, drv staircase, array and header asleep, the macro core with driven rails (10 cycles), the model in Icarus (wakes and rail test), the whole-macro wakes at SETTLE = 0 and 2 from the sleeping operating point, and the rail-test deck | tt | 6.8 min |
| rsnm | 32 half-cells, DC | 5 corners x 16 samples | about 1 s |
| drv | 32 cells, rail staircase, wordlines at VSS and bitlines at VDD | 5 corners x 16 samples | about 14 s |
| sa_offset | one column and one sense amplifier, 14 transients | 5 corners x 30 samples, ss at -20 and 85 C | about 7 s |
| seq_bench, seq_reset | Icarus | once | under 1 s |
| seq_flow | OpenROAD flow of the sequencer | once | about 40 s |
| array_block, header_block | extracted array, extracted header (two wakes, the port on and off) | 3 corners each | 35 s and about 10 s |

The runs of the devnap configuration summed to about 290 minutes (march 105, sequence 109, drv
18, power 16, sa_offset 15, sleep 10, model 7, access 6 and the rest under 3 each), and the five
planted faults took 6.5 minutes of wall time after them (the model bench with segment 1 of the
header open, the access bench at both temperatures with sense enable one delay cell early and
with sense enable gated by ADDR[0], the sleep bench with its shutdown cut short, and the
sequencer bench with its settle count off by one).

A 2-core machine cannot run CI within its 120-minute limit: CI took about 311 CPU minutes in the
run of 4a1777a, of which the five marches and ten sequence samples of the whole macro that the
locked rows need took about 214, so two cores would need over two and a half hours. That is a known limit of the
project, not a target.

## Files

| Path | Contents |
| --- | --- |
| cells/ | one block a file, hand-written SPICE, and the array generator with its output |
| layout/ | the layout script of the array and header, and our rule script for LU.b and wide-metal spacing |
| rtl/ | the sequencer, its Yosys script, the netlister to kit-cell SPICE, its self-checking bench and reset test |
| flow/ | the OpenROAD flow script of the sequencer |
| benches/ | ngspice decks, the host include, the stimulus generator with its output, measurement scripts, the access bench's reduced array view, the rail-test bench with its initial conditions, the crossings configuration, the screen configuration of `make screen`, and the datasheet configuration with its setup-and-hold and settle scripts |
| signoff/ | the configurations, the copy of the locked limits, and the pending list |
| doc/ | the design review table, the crossings, the notes on design failures, the datasheet (first draft), and its plot script doc/plots.py with the plots under doc/img |
| model/ | the real-number model, its Icarus testbench, and the model bench with its stimulus and its port deck |
| tests/ | pytest tests, their inputs under tests/cases/, and the planted faults under tests/faults/ |
