# devnap

devnap is a 256-bit single-port SRAM hard macro for IHP SG13G2, built for a wearable chip that
sleeps between sensor bursts. It holds 32 words of 8 bits in a 16 x 16 array of our own 6T cells.
The array and the last wordline stage sit on their own rail, VCELL, behind a segmented PMOS
header. In sleep a diode-connected PMOS clamps VCELL a subthreshold drop below VDD, always-on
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
march, sequence, sleep and power benches simulate their extracted netlists, and the other
blocks as schematics with estimated wire loads. The access bench simulates the extracted header
and a reduced view of the extracted array (benches/access_view.py): row 15 and columns 14 and 15,
the columns of bit 7 at the far end of the wordlines, keep their cells, and every other tile
keeps its two access devices and all its parasitic capacitance, so that it loads its wordline and
bitlines as drawn. rsnm and drv simulate the schematic half-cell and cell, sa_offset the
schematic column and sense amplifier, and array_block and header_block the extracted array and
header alone. The real-number model (model/devnap_model.sv) takes its parameters from block
benches of the extracted header and array, which the model bench runs at the same corner before
it runs the model's wake in Icarus and the transistor wake. Each figure names its run: the CI
run of commit 6bb5d4b, or a `signoff sim signoff/devnap.toml BENCH --corner C` run (with
`--samples 0` where the bench's rows have no samples) on the circuits, layout and benches of
this commit. What is not met, or not built, is listed in signoff/pending, and CI prints that
list.

| Row | Limit | Figure | Corners | Run |
| --- | --- | --- | --- | --- |
| function_typical | 0 bits | 0 bits of 256 | tt | march at tt |
| function | 0 bits | 0 at tt, ss, ff, sf and fs | all | march at each corner, CI run of 6bb5d4b |
| wordline_glitch (own) | 100 mV | 12.4 tt, 9.3 ss, 18.5 ff, 13.0 sf, 10.2 fs | all | as function |
| read_dip (own) | 25 % | 2.24 tt, 1.82 ss, 2.36 ff, 1.66 sf, 2.53 fs | all | as function |
| address_alias (own) | 0 bits | 0 of 256 cells, from their storage nodes after every address is written with its own word | tt | power at tt |
| data_bit_order (own) | 0 bits | 0 bits in the ten reads of the inverse words | tt | power at tt |
| wake | 150 ns | worst 82.48 ns (ss sample 2); tt 81.72, ff 81.36, fs 82.27, sf 82.04 (sample 2) | all, 2 samples | sequence at each corner, CI run of 6bb5d4b |
| wake_read | 0 bits | 0 in all ten runs | all, 2 samples | as wake |
| retention | 0 bits | 0 of 256 cells in all ten runs, both patterns | all, 2 samples | as wake |
| retention_window_settled (own) | 10 mV | worst 2.96 mV (fs sample 1) | all, 2 samples | as wake |
| sleep_rails_settled (own) | 10 mV | worst 2.96 mV (fs sample 1) | all, 2 samples | as wake |
| first_read_split (own) | 100 mV | worst 304 mV (ss sample 1); 456 tt, 608 ff, 395 fs, 367 sf | all, 2 samples | as wake |
| pull_down_release (own) | 0 ns | worst 0.117 ns (ff sample 1); 0.199 tt, 0.368 ss, 0.281 fs, 0.246 sf | all, 2 samples | as wake |
| sleep_current | 1.0 uA | 0.884 uA | ff | sleep at ff |
| sleep_current_settled (own) | 10 mV | 0 mV | ff | sleep at ff |
| read_access | 5 ns | 2.697 ns at -20 C, 2.900 ns at 85 C (slowest bit 3) | ss | access at ss on the reduced array view, `--at temp=-20` and `temp=85` |
| access_split (own) | 100 mV | 331 mV at -20 C (bit 1), 388 mV at 85 C (bit 0) | ss | as read_access |
| sense_margin (own) | 0.5 ns | 0.657 ns at -20 C (bit 7), 0.858 ns at 85 C (bit 0) | ss | as read_access |
| active_power | 300 uW | 139.1 uW (2.78 pJ a cycle) | tt | power at tt |
| read_stability_q0, q1 | 90 mV | worst of 16 samples at 1.08 V: 172.8 and 170.7 mV (fs); 204.9 and 203.0 tt, 225.4 and 224.7 ss, 178.6 and 176.4 ff, 230.9 and 229.6 sf | all | rsnm at every corner |
| retention_voltage_q0, q1 (stretch) | 0.5 V | worst of 16: 0.17 tt, 0.15 ff, 0.23 fs; of the 14 that finish, 0.33 ss and 0.21 sf; 2 of 16 samples stop at ss and at sf (open) | all | drv at every corner |
| sense_offset_sigma (own) | 10 mV | 4.92 tt, 4.78 ss, 6.98 ff, 5.12 sf, 4.60 fs (30 samples) | all | sa_offset at every corner |
| sense_resolve (own) | 0.9 ns | 0.711 ns at -20 C, 0.737 ns at 85 C | ss | sa_offset at every corner |
| model_agreement | 15 % | 0.10 % (model 81.63 ns, extracted transistors 81.72 ns) | tt | model at tt |
| model_recovery (own) | 15 % | 2.81 % (model 1.868 ns, transistors 1.922 ns, HDR_EN to VCELL at 95 %) | tt | as model_agreement |
| model_clamp (own) | 15 % | 0.013 % (model 0.9404 V, transistors 0.9405 V) | tt | as model_agreement |
| sequencer_bench, sequencer_bench_ran | 0 failures | 0 failures in 17,465 checks | | `make seq_bench` |
| sequencer_reset | 0 unknowns | 0 | | `make seq_reset` |
| sequencer_route, derate, setup and hold | 0, 5 %, 0 ns | 0 violations, 5 % derate; setup slack 15.09 and hold slack 0.198 ns slow, 15.62 and 0.136 ns fast | | `make seq_flow` |
| bitline_split (array, own) | 0.4 ns | 0.080 ns worst (ss), extracted array | tt, ss, ff | `signoff run signoff/devnap_array.toml` |
| vcell_recovery (header, own) | 15 ns | 3.89 ns worst (ss), extracted header | tt, ss, ff | `signoff run signoff/devnap_header.toml` |
| array and header layout | DRC 0, LVS match | DRC and LVS pass (1,536 devices in the array); 2,647.7 and 2,260.3 um2; our LU.b and wide-metal rules 0 violations | | the two configurations above, `make rules` |

The sequence runs also print the wake's recovery (HDR_EN to VCELL at 95% of VDD) and peak VDD
current: at most 2.97 ns (fs) and 1.76 mA (ff) over the ten runs, against the architecture's
2 mA. At tt, ff and fs the bench runs at ngspice's default reltol with xtrtol = 7, where the
inrush reads up to 7.6% low against XSPICE's own trtol of 1 (1.13 against 1.22 mA at tt; see the
failure notes); at ss and sf, at reltol 2.5e-4, it is within 0.9%. The sleeping macro's clamp
holds VCELL at 0.930 V at tt, 0.942 V at ff, 0.846 V at sf, 0.777 V at ss and 0.705 V at fs
(sample 1; the sleep bench's 0.957 V at ff below comes from its own operating point, without
mismatch). The crossings beyond the five corners are in doc/crossings.md.

## Sleep current by domain

The sleep bench at ff (1.32 V, 85 C) feeds each domain from its own source, starting from the
operating point of the sleeping macro. Its retention window takes 10 to 30 us of sleep on the
clamp, and its shutdown window the last 20 us of a 100 us shutdown. The clamp holds VCELL at
0.486 V in retention, VCELL falls to 7 mV in shutdown, and VPERI and the bitlines sit at 0 V in
both (CI run of commit COMMIT).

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
| `make sequence` | the main job: synthesises the sequencer, draws the array and header, and runs the sequence bench at the typical corner on their extracted netlists, two mismatch samples of about 15 CPU minutes each |
| `make test` | the pytest tests of the measurement scripts, the netlister, the layout rule script and the flow report reader |

`make setup_hold` bisects setup at ss (-20 and 85 C) and hold at ff on the access bench's netlist (about 47 CPU minutes), `make settle` runs the transistor wake at SETTLE 0 to 3 at tt and ss (about 27 CPU minutes), both outside CI and written into the datasheet. `make BENCH CORNER=ss` runs any other bench at one corner, `make layout rules` draws the core and
measures our two layout rules on it, and `make crossings` runs each block's shortest bench at the
crossings beyond the five corners (doc/crossings.md). `.ci/run` builds everything, runs `signoff
run` on each configuration in signoff/, runs `make test` and prints signoff/pending.

The CI run of commit 6bb5d4b, in a clean clone with an empty HOME, ended green: SIGNOFF PASS on
devnap (35 of 35 rows met, and its three planted faults caught), SIGNOFF OPEN on devnap_array and
devnap_header (their LU.b and wide-metal rows, listed in signoff/pending), and 296 tests passed.
Every figure in the table above comes from that run or from the runs it names. It took 52.4
minutes of wall time and 359.7 CPU minutes (user and system time of `.ci/run`), within the
budgets of 60 minutes and 400 CPU minutes, with signoff at one run a core.

## Benches

CPU time is for one run, read as its duration in the CI run of commit 6bb5d4b, where signoff
ran one run a core (ngspice with one thread), so each run had a core of its own.

| Bench | Netlist | Runs in CI | CPU a run |
| --- | --- | --- | --- |
| march | whole macro, extracted array and header, sequencer as kit cells, 67 cycles; reltol 5e-4 at ss and sf (1.08 V, -20 C), ngspice's default 1e-3 at tt, ff and fs | 5 corners | 18.9 (fs) to 21.5 min (tt) at 1e-3, 26.8 and 27.3 min at ss and sf |
| sequence | whole macro, extracted array and header, sequencer RTL through d_cosim, 47 cycles and two sleeps; reltol 2.5e-4 at ss and sf, 1e-3 at tt, ff and fs | 5 corners x 2 samples | 12.4 to 13.9 min at tt, ff and fs; 22.6 to 23.7 min at ss and sf |
| sleep | whole macro, one source a domain, 5 cycles and a 200 us sleep, trapezoidal integration | ff | 2.1 min |
| power | whole macro, 57 cycles: {~ADDR[2:0], ADDR[4:0]} written to all 32 words and checked on every cell's storage nodes, then ten write-read pairs of the inverse words | tt | 18.4 min |
| access | whole macro with the extracted header and the reduced array (row 15 and columns 14 and 15 as cells, the other 210 tiles as their access devices and parasitics), 9 cycles in the critical row | ss at -20 and 85 C | 2.6 and 2.7 min |
| model | header DC, array and header asleep, the macro core with driven rails (10 cycles), the model in Icarus, and the whole-macro wake from the sleeping operating point (7 cycles) | tt | 5.2 min |
| rsnm | 32 half-cells, DC | 5 corners x 16 samples | about 1 s |
| drv | 32 cells, rail staircase | 5 corners x 16 samples | about 9 s |
| sa_offset | one column and one sense amplifier, 14 transients | 5 corners x 30 samples, ss at -20 and 85 C | about 6 s |
| seq_bench, seq_reset | Icarus | once | under 1 s |
| seq_flow | OpenROAD flow of the sequencer | once | 38 s |
| array_block, header_block | extracted array, extracted header | 3 corners each | 35 s and 3 s |

The runs of the devnap configuration sum to 348 minutes. The planted faults take 5.2 minutes of
wall time after them (the model bench on the header with segment 1 open, and the access bench at
both temperatures with sense enable one delay cell early), and the layout, the two block
configurations and the tests the rest of the 359.7 CPU minutes.

A 2-core machine cannot run CI within its 120-minute limit: the locked rows need five marches and
ten sequence runs of the whole macro, which alone take about five hours of CPU. That is a known
limit of the project, not a target.

## Files

| Path | Contents |
| --- | --- |
| cells/ | one block a file, hand-written SPICE, and the array generator with its output |
| layout/ | the layout script of the array and header, and our rule script for LU.b and wide-metal spacing |
| rtl/ | the sequencer, its Yosys script, the netlister to kit-cell SPICE, its self-checking bench and reset test |
| flow/ | the OpenROAD flow script of the sequencer |
| benches/ | ngspice decks, the host include, the stimulus generator with its output, measurement scripts, the access bench's reduced array view, the crossings configuration, and the datasheet configuration with its setup-and-hold and settle scripts |
| signoff/ | the configurations, the copy of the locked limits, and the pending list |
| doc/ | the design review table, the crossings, the notes on design failures, the datasheet (first draft), and its plot script doc/plots.py with the plots under doc/img |
| model/ | the real-number model, its Icarus testbench, and the model bench with its stimulus |
| tests/ | pytest tests, their inputs under tests/cases/, and the planted faults under tests/faults/ |
