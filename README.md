# devnap

devnap is a 256-bit single-port SRAM hard macro for IHP SG13G2, built for a wearable chip that
sleeps between sensor bursts. It holds 32 words of 8 bits in a 16 x 16 array of our own 6T cells.
The array and the last wordline stage sit on their own rail, VCELL, behind a segmented PMOS
header. In sleep a diode-connected PMOS clamps VCELL a subthreshold drop below VDD, the rest of
the periphery (VPERI) collapses, and the always-on sequencer holds the wordlines and DOUT low
with ISO. Its main figure is wake-up: a stored checkerboard must read back correctly within
150 ns of SLEEP release at every corner.

```
 VDD (always on) --+--------------------------------------------------------------
                   |
   +---------------+------------+  HDR_EN  +---------------------------+
   | header                     |<---------| sequencer (kit cells)     |<-- SLEEP, RST_N,
   | VCELL: 4 PMOS segments,    |          | sleep entry, settle count |    SETTLE[1:0], CLK
   |   diode PMOS clamp         |  ISO_N   | HDR_EN, ISO_N, READY      |--> READY
   | VPERI: PMOS switch         |<---------+-------------+-------------+
   +------+--------------+------+                        | ISO (always-on inverter), READY
          | VCELL        | VPERI                         v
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
                   | write driver                                |
                   +-----------------+--------------------------+
                                     | SAIN, SAINB x 8
                   +-----------------+--------------------------+
                   | senseamp x 8 (VPERI): StrongARM, untrimmed, |--> DOUT[7:0] through an
                   | output latch cleared by ISO                 |    always-on NOR, low while ISO
                   +---------------------------------------------+
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads. Nothing is
drawn or extracted yet, and there is no model yet. Each figure names its run, a
`signoff sim signoff/devnap.toml BENCH --corner C` of the commit that carries this table
(reltol 2e-3 for the macro benches). The sequence rows are at every corner in CI. What is
not met, or not built, is listed in signoff/pending.

| Row | Limit | Figure | Corner | Run |
| --- | --- | --- | --- | --- |
| function_typical | 0 bits | 0 bits of 256 read back wrong | tt | march |
| function | 0 bits | 0 at tt; ss, fs, ff and sf not measured (ngspice stops, see below) | all | march |
| wordline_glitch (own) | 100 mV | 20.8 mV at tt | all | march |
| address_alias (own) | 0 bits | 0 bits in 32 reads | tt | alias |
| read_access | 5 ns | 2.96 ns at 85 C; -20 C not measured | ss | access |
| access_split (own) | 100 mV | 394 mV at 85 C | ss | access |
| active_power | 300 uW | 133 uW (2.66 pJ a cycle) | tt | power |
| sleep_current | 1.0 uA | 0.72 uA | ff | sleep |
| sleep_current_settled (own) | 10 mV | 3.0 mV | ff | sleep |
| read_stability_q0, q1 | 90 mV | worst of 16 samples: 204.9 and 203.0 mV at tt, 225.5 and 224.7 mV at ss, 178.6 and 176.4 mV at ff, 230.9 and 229.6 mV at sf, 172.8 and 170.7 mV at fs | all | rsnm |
| retention_voltage_q0, q1 (stretch) | 0.5 V | 0.17 and 0.17 V at tt, 0.22 and 0.23 V at fs (worst of 16 samples) | tt, fs | drv |
| sense_offset_sigma (own) | 10 mV | 6.75 mV at tt, 6.17 to 8.31 mV over the five corners (30 samples) | all | sa_offset |
| sense_resolve (own) | 0.9 ns | 0.706 ns at -20 C, 0.733 ns at 85 C | ss | sa_offset |

The sequence bench, which gives the wake, wake_read and retention rows, is not run in CI.
One run is 143 cycles and two sleeps of the whole macro, over an hour of CPU, and the rows
need ten runs, so it has a configuration of its own (benches/sequence.toml, with our rows on
the settled rails and the first-read split) and runs as `make sequence CORNER=...`. No run of
it has completed yet, and its rows are open in signoff/pending. At ss, fs, ff and sf the march, and at ss and -20 C the access bench,
stop with 'timestep too small' in ngspice at the macro benches' reltol of 2e-3. The stops are
kept as open rows, with their times, and are described in the notes on design failures.

The march at tt also gives the smallest split at sense enable (471 mV) and the slowest clock to
DOUT (1.91 ns). The sleep bench splits its 0.72 uA at ff as follows.

| Domain | Source | Current |
| --- | --- | --- |
| array on the clamped rail | cell feed of the header (vvddc) | 0.412 uA |
| periphery through the off VPERI switch | periphery feed (vvddp) | 0.085 uA |
| always on: sequencer | its own supply (vvseq) | 0.143 uA |
| always on: header drivers, ISO and DOUT gates | VDD (vvdd) | 0.081 uA |

The clamp holds VCELL at 0.980 V there (1.32 V supply), the rail capacitance taken from the wake
charge is 0.69 pF, and C dV/dt of VCELL over the last 20 us is below 1 pA.

## Set-up

The project needs the `signoff` command, which judges every figure below against the
specification. Only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice with
the OSDI models of the PDK, Yosys with read_slang, Icarus Verilog, and the IHP SG13G2 PDK under
`$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make sequence` | the main job: synthesises the sequencer and runs the sequence bench at the typical corner, two mismatch samples (over an hour of CPU each) |
| `make test` | the Python tests of the measurement scripts and the netlister |

`make BENCH CORNER=ss` runs any other bench at one corner. A whole CI run without the sequence
bench took 32 minutes on eight cores (157 CPU minutes) and ended in SIGNOFF OPEN. `.ci/run` builds everything, runs
`signoff run` on each configuration in signoff/, runs `make test` and prints signoff/pending.

## Benches

CPU time is for one run on one core of this machine, ngspice with one thread.

| Bench | Netlist | Runs in CI | CPU a run |
| --- | --- | --- | --- |
| march | whole macro, full array, sequencer as kit cells, 67 cycles | 5 corners | 22 to 24 min (tt) |
| alias | as march, {~ADDR[2:0], ADDR[4:0]} written and read | tt | 24 min |
| sequence | whole macro, full array, sequencer RTL through d_cosim, 143 cycles and two 100 us sleeps | none (make sequence) | over 65 min at tt, ss and ff; no run has completed |
| sleep | whole macro, one source a domain, 5 cycles and a 200 us sleep | ff | 6.4 min |
| power | whole macro, 23 cycles | tt | 8.3 min |
| access | whole macro, 9 cycles in the critical row | ss at -20 and 85 C | about 7 min |
| rsnm | 32 half-cells, DC | 5 corners x 16 samples | 1.5 s |
| drv | 32 cells, rail staircase | 5 corners x 16 samples | 10 s |
| sa_offset | one column and one sense amplifier, 14 transients | 5 corners x 30 samples, ss at -20 and 85 C | 6.5 s |

The first timing run, 7.5 cycles of the whole macro at typical, took 114 s of transient
after an operating point of about 50 s (reltol 2e-3). Most of the time goes into the PSP model evaluation of about 3,200 devices.

## Files

| Path | Contents |
| --- | --- |
| cells/ | one block a file, hand-written SPICE, and the array generator with its output |
| rtl/ | the sequencer, its Yosys script and the netlister to kit-cell SPICE |
| benches/ | ngspice decks, the host include, the stimulus generator with its output, measurement scripts |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review table and the notes on design failures |
| tests/ | pytest tests, with their inputs under tests/cases/ |
