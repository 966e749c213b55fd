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

RESULTS_TABLE

## Set-up

The project needs the `signoff` command, which judges every figure below against the
specification. Only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice with
the OSDI models of the PDK, Yosys with read_slang, Icarus Verilog, and the IHP SG13G2 PDK under
`$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make sequence` | the main job: synthesises the sequencer and runs the sequence bench at the typical corner |
| `make test` | the Python tests of the measurement scripts and the netlister |

`make BENCH CORNER=ss` runs any other bench at one corner. `.ci/run` builds everything, runs
`signoff run` on each configuration in signoff/, runs `make test` and prints signoff/pending.

## Benches

BENCH_TABLE

## Files

| Path | Contents |
| --- | --- |
| cells/ | one block a file, hand-written SPICE, and the array generator with its output |
| rtl/ | the sequencer, its Yosys script and the netlister to kit-cell SPICE |
| benches/ | ngspice decks, the host include, the stimulus generator with its output, measurement scripts |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review table and the notes on design failures |
| tests/ | pytest tests, with their inputs under tests/cases/ |
