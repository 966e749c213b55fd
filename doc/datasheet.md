# devnap datasheet

devnap is a 256-bit single-port SRAM hard macro for IHP SG13G2, organised as 32 words of 8 bits
in a 16 x 16 array of 6T cells. It keeps its data through sleep on a clamped cell rail. The array
and the last wordline stage sit on VCELL, which a segmented PMOS header connects to VDD. In sleep
the header is off, a long diode-connected PMOS holds VCELL below VDD (0.82 V at tt, 0.45 V at
ff), the periphery rail (VPERI) and every bitline are pulled to VSS, and ISO holds the wordlines
and DOUT low. An always-on sequencer runs sleep entry, the settle count after wake and READY.
The macro can also shut down, losing its data, or hand its cell rail to a tester through
VCELL_TEST (see Modes).

The main figure is wake-up. A stored checkerboard reads back correctly within 150 ns of SLEEP
falling at every corner. The worst wake of the sequence runs (five corners, two mismatch samples
each) is 82.62 ns at SETTLE = 2, at ss, and 42.62 ns with the two-cycle wake (SETTLE = 0).

Every figure in the electrical tables is taken from the README's results and names the run that
made it. The wake against SETTLE, setup and hold come from runs outside CI that their sections
name, and the captions of the plots quote the runs that made the plots. Figures from the macro
benches come from the extracted array and header with the other blocks as schematics carrying
estimated wire loads. The access bench uses a reduced view of the extracted array, in which row 15 and
columns 14 and 15 keep their cells and every other tile keeps its access devices and parasitics.
The model rows compare the real-number model (model/devnap_model.sv) with the extracted
transistors in two wakes and a rail test at tt. Rows that are open are listed at the end, as signoff/pending has
them.

## Ports

The pins are those of the `devnap` subcircuit in cells/devnap.spice. Inputs are sampled at the
rising edge of CLK.

| Pin | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| CLK | input | clock, 50 MHz in every bench |
| RST_N | input | sequencer reset, asynchronous, active low, puts the macro in sleep |
| SLEEP | input | sleep request, synchronous to CLK |
| SETTLE[1:0] | input | settle edges after wake (N_s = SETTLE); 0 releases at the falling edge after E1; static |
| SD | input | shutdown: while asleep, the clamp is cut and the data is lost; set before SLEEP rises and held until it falls |
| TEST_EN | input | rail test: while asleep, VCELL follows VCELL_TEST and the clamp is cut; takes precedence over SD; set and held as SD |
| VCELL_TEST | analog input | cell rail in rail test, 0.1 V to VDD; tie to VSS in use |
| READY | output | high while accesses are accepted |
| CS | input | access at this edge when high |
| WE | input | write when high, read when low |
| ADDR[4:0] | input | ADDR[4:1] selects the row, ADDR[0] the column of each pair |
| DIN[7:0] | input | write data |
| DOUT[7:0] | output | read data, held until the next read, and low from the second edge of sleep entry until the first read after wake |

Bit b of a word sits in columns 2b and 2b+1, so the physical checkerboard (the cell at row r and
column c holds (r + c) mod 2) is 0x00 and 0xFF in alternate words. VCELL, VPERI and the sleep
pull-down enable (PD) are inner nets with no pin.

## Operation

An access takes one clock cycle. The input latches are transparent while CLK is low and close
at its rising edge, which ends precharge and starts a self-timed wordline pulse. On a read the
sense enable (SAE) fires inside the pulse and ends it, and the data is held in the output latch
until the next read. An access is accepted only at a rising edge at which READY is already high.

The sequencer (rtl/devnap_sequencer.sv) holds three bits that change at the rising edge of CLK
(header, and two that count the settle edges) and one that changes at the falling edge
(released). ISO_N and READY are each the AND of one rising-edge bit and released, so neither can
glitch, and the four flip-flops are reset low, which is sleep.

| State | HDR_EN | ISO | READY | Next state |
| --- | --- | --- | --- | --- |
| ASLEEP | 0 | 1 | 0 | WAKING at a rising edge that samples SLEEP low |
| WAKING | 1 | 1 | 0 | ASLEEP at a rising edge with SLEEP high, ACTIVE after N_s rising edges, or at the falling edge after E1 with SETTLE = 0 |
| ACTIVE | 1 | 0 | 1 | ENTERING at a rising edge with SLEEP high |
| ENTERING | 1 | 0 | 0 | ASLEEP at the next rising edge |

Sleep entry takes two edges. The edge that samples SLEEP high lowers READY, and the access
accepted at that edge completes. The next edge raises ISO and lowers HDR_EN, and the clock may
then stop. Reset puts the sequencer in ASLEEP, so power-up is a wake like any other, with the
cells holding random data.

### Modes

SD and TEST_EN act only while HDR_EN is low. The sequencer gates them into CUT, which opens the
clamp's series switch, and TEST, which closes the VCELL_TEST switch, and both are driven into
the header through always-on inverters. An awake macro ignores both pins.

| Mode | Pins | VCELL | VPERI and bitlines | Data |
| --- | --- | --- | --- | --- |
| active | SLEEP low | VDD through the header | VDD, precharged | kept |
| retention sleep | SLEEP high | held by the clamp | pulled to VSS | kept |
| shutdown | SLEEP and SD high | falls to VSS, clamp cut | pulled to VSS | lost |
| rail test | SLEEP and TEST_EN high | VCELL_TEST, clamp cut | pulled to VSS | kept while VCELL_TEST stays above the die's retention voltage |

A wake from shutdown is a power-up: the header charges VCELL from VSS, the cells come up with
random data, and READY and DOUT behave as after any wake. In rail test the tester writes a
checkerboard, raises SLEEP and then TEST_EN, steps VCELL_TEST down to the screen level and holds
it, returns it to VDD, lowers TEST_EN, releases SLEEP and reads all 32 words, then repeats with
the inverse pattern. A die passes at a level if both patterns read back.

### Wake timing against SETTLE

Wake starts at the first rising edge E1 that samples SLEEP low, where HDR_EN rises and the
header segments turn on one after another. For SETTLE of 1 to 3, ISO falls and READY rises at
E1 + N_s, with N_s = SETTLE, and the first read is accepted at E1 + N_s + 1. With SLEEP launched
0.1 ns after the edge E0 before E1 and a clock period T, the wake time is

    t_wake = (N_s + 2) T - 0.1 ns + t_read

where t_read is clock to latched DOUT of that first read. With SETTLE = 0, ISO falls and READY
rises at the falling edge after E1, one CLK high time after HDR_EN, and the first read is
accepted at E2, so t_wake = 2T - 0.1 ns + t_read. VPERI must then hold the row drivers' first
stage by that falling edge and reach 95% of VDD by E2, so the CLK high time in the cycle after
E1 must be at least 8 ns for SETTLE = 0.

| SETTLE[1:0] | N_s | READY rises | First read accepted | t_wake at 50 MHz, tt | t_wake at 50 MHz, ss |
| --- | --- | --- | --- | --- | --- |
| 0 | | falling edge after E1 | E2 | 41.79 ns | 42.60 ns |
| 1 | 1 | E2 | E3 | 61.79 ns | 62.60 ns |
| 2 | 2 | E3 | E4 | 81.79 ns | 82.60 ns |
| 3 | 3 | E4 | E5 | 101.79 ns | 102.60 ns |

`make settle` runs the transistor wake of the model bench (benches/model_wake.sp) at each
setting, from the operating point of the sleeping macro holding the checkerboard, with SETTLE
fed to the sequencer RTL and a 50% CLK duty cycle (10 ns high). The runs carry no mismatch, and
the ss runs use the sequence bench's reltol of 2.5e-4 at 1.08 V. Every first read returns its
word with no bit wrong, with at least 476 mV of bitline split at sense enable at tt and 324 mV
at ss. The figures come from this run, 27.1 CPU minutes of ngspice for the eight wakes:

    make settle JOBS=4 DATASHEET_OUT=build/runs/datasheet

The wake row and every other transistor bench run with SETTLE = 2, at every corner, and the
sequence bench's second wake runs at SETTLE = 0 with an 8 ns CLK high time at every corner
(the fast_wake rows). The other settings have been simulated at tt and ss only. The RTL bench
(`make seq_bench`) checks the sequencer at all four settings and in every mode. If SLEEP rises
again before READY, the sequencer returns to sleep at the next edge.

### Setup and hold at CLK

The input latches are transparent while CLK is low and close at its rising edge, so the window
in which CS, WE, ADDR and DIN must be stable is narrow and sits at the edge. Setup is taken at the
pins from an input's last crossing of VDD/2 to CLK rising through VDD/2, and hold from CLK rising
to the input's first crossing after it.

| Figure | Corner | CLK at the pin | Passes at | Fails at | Run |
| --- | --- | --- | --- | --- | --- |
| setup | ss, 1.08 V, -20 C | sg13g2_buf_8 with 100 fF beside the pin | 0.009 ns | -0.022 ns | build/runs/datasheet/setup |
| setup | ss, 1.08 V, 85 C | sg13g2_buf_8 with 100 fF beside the pin | 0.011 ns | -0.021 ns | build/runs/datasheet/setup |
| hold | ff, 1.32 V, 85 C | sg13g2_buf_8 with 100 fF beside the pin | 0.019 ns | -0.012 ns | build/runs/datasheet/hold |

These figures hold for that CLK edge only. With a sharper CLK edge, from the same buffer with
less load beside the pin, a setup close to the one in the table has been seen to fail at ss on
the same netlist: the macro took in the previous access's address and data. Where CLK reaches
the pin with a sharper edge than the benches', give the inputs more setup than the table does.
The project's benches have not bisected setup at another CLK edge.

`make setup_hold` runs benches/setup_hold.py on the access bench's netlist, the extracted header
and the reduced view of the extracted array. Each trial wakes the macro from reset, writes 0xFF
to address 30 and 0x00 to address 31, and reads both back. Every input change from the first
write on is moved to a fixed time before the edge that takes it in (setup) or after the edge
before it (hold), and all inputs move together. A trial passes when both reads return the
written words with a DOUT edge on every bit and no unselected wordline rises above 100 mV. Six
steps of a bisection between 1.5 and -0.5 ns at the sources (setup) and between 1.0 and -1.0 ns
(hold) give a resolution of 31 ps. The figure in the table is the largest pin margin of the last
trial that passed, and the pins of one trial differ by at most 7 ps. The runs in the table were
made on the circuits and host of this commit by one command, 50.6 CPU minutes in all:

    make setup_hold JOBS=2 DATASHEET_OUT=build/runs/datasheet

At the setup limit the first write is lost, and CS falling late makes the idle edge after the
last read an access of its own, which the wordline check sees on WL15. At the hold limit the
first write is lost as well, because the latches take in the inputs of the next access. Note that only row 15 holds cells in the reduced
view, so a write that lands on another row shows as a lost write rather than a changed cell,
and ADDR[4:1] moves only at the first write.

The benches launch every input 0.1 ns after the rising edge of the bench clock source, the
fast-corner clock-to-output delay of sg13g2_dfrbpq_1, through its own sg13g2_buf_1, and CLK
reaches the macro through an sg13g2_buf_8 with 100 fF of clock-branch load beside the pin
(benches/stimulus.py and benches/host.inc). In a scratch deck with 130 fF on the pin, that
buffer is 0.16 ns late at ss and 0.085 ns at ff, against 0.23 and 0.17 ns for the inputs, so the
inputs change about 70 ps (ss) and 80 ps (ff) after CLK at the pins.

The OpenROAD flow of the sequencer (`make seq_flow`) reports the sequencer's own slack, which is
a different figure: setup 3.767 ns and hold 0.166 ns at the slow corner, 3.914 and 0.122 ns at
the fast corner, with a 5% derate, timed with an 8 ns CLK high time, since the released bit of
the two-cycle wake changes at the falling edge.

## Electrical characteristics

The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C), ff (1.32 V, 85 C), sf (1.08 V, -20 C) and fs
(1.08 V, 85 C). The figures and their runs are as the README records them. "Extracted" means the extracted array and header with the
periphery as schematics, and "schematic" means schematic transistors only.

### Rows of the specification

| Row | Limit | Figure | Corners | Netlist | Run |
| --- | --- | --- | --- | --- | --- |
| wake | at most 150 ns | worst 82.62 ns (ss sample 1); tt 81.78, ff 81.39, fs 82.35, sf 82.15 | all, 2 samples | extracted, sequencer RTL through d_cosim | sequence at each corner, checkerboard and inverse runs |
| wake_read | 0 bits | 0 in every run | all, 2 samples | as wake | as wake |
| retention | 0 bits | 0 of 256 cells in every run, both patterns | all, 2 samples | as wake | as wake |
| sleep_current | at most 1.0 uA | 0.701 uA | ff | extracted, sequencer as kit cells | sleep at ff |
| read_access | at most 5 ns | 2.762 ns at -20 C, 2.960 ns at 85 C | ss | extracted header, reduced extracted array, sequencer as kit cells | access at ss, `--at temp=-20` and `temp=85` |
| active_power | at most 300 uW | 138.9 uW | tt | extracted, sequencer as kit cells | power at tt |
| read_stability_q0, q1 | at least 90 mV | worst of 16 samples at 1.08 V: 172.8 and 170.7 mV (fs) | all | schematic half-cells | rsnm at every corner |
| retention_voltage_q0, q1 (stretch) | at most 0.5 V | bitlines at VDD, not at VSS as in sleep; worst of 16: 0.22 and 0.23 V (fs); 0.14 and 0.15 tt, 0.15 and 0.15 ff; at ss and sf 0.12 V, the lowest step, held through its 200 us hold | all | schematic cells | drv at every corner |
| model_agreement | within 15 % | 0.17 % (model 81.66 ns, transistors 81.80 ns) | tt | model against extracted transistors | model at tt |
| function_typical | 0 bits | 0 bits of 256 | tt | extracted, sequencer as kit cells | march at tt |
| function | 0 bits | 0 at tt, ss, ff, sf and fs | all | as function_typical | march at each corner |
| sequencer_bench | 0 failures | 0 failures in 106,285 checks | none | RTL in Icarus | `make seq_bench` |
| sequencer_reset | 0 unknowns | 0 | none | RTL in Icarus | `make seq_reset` |
| sequencer_route, derate, setup and hold | 0 violations, 5 %, no negative slack | 0 violations, 5 % derate; setup slack 3.767 and hold slack 0.166 ns slow, 3.914 and 0.122 ns fast | slow and fast Liberty | routed kit cells | `make seq_flow` |

### Rows of our own

| Row | Limit | Figure | Corners | Netlist | Run |
| --- | --- | --- | --- | --- | --- |
| wordline_glitch | at most 100 mV | 12.1 tt, 9.2 ss, 17.9 ff, 12.7 sf, 10.1 fs | all | extracted | march at each corner |
| read_dip | at most 25 % | 2.24 tt, 1.81 ss, 2.28 ff, 1.66 sf, 2.51 fs | all | extracted | march at each corner |
| address_alias, data_bit_order | 0 bits | 0 and 0 | tt | extracted | power at tt |
| retention_window_settled, sleep_rails_settled | at most 10 mV | worst 0.10 mV (sf sample 1) | all, 2 samples | extracted | as wake |
| first_read_split | at least 100 mV | worst 299.7 mV (ss sample 2) | all, 2 samples | extracted | as wake |
| pull_down_release | at least 0 ns | worst 0.137 ns (ff sample 2) | all, 2 samples | extracted | as wake |
| wake_inrush | at most 2 mA | worst 1.428 mA (ff sample 1) | all, 2 samples | extracted | as wake |
| fast_wake | at most 43 ns | worst 42.62 ns (ss sample 1); tt 41.77, ff 41.39 | all, 2 samples | extracted | as wake |
| fast_wake_read | 0 bits | 0 in every run | all, 2 samples | extracted | as wake |
| fast_wake_iso_release, fast_wake_rails | at least 80 %, 95 % | lowest 97.48 % and 99.99 % (ff) | all, 2 samples | extracted | as wake |
| sleep_current_mismatch | at most 0.85 uA | worst 0.754 uA of eight samples | ff | extracted | sleep at ff |
| shutdown_current | at most 0.35 uA | 0.321 uA | ff | extracted | sleep at ff |
| shutdown_settled, sleep_current_settled | at most 10 mV | 0.0003 and 0.01 mV | ff | extracted | sleep at ff |
| shutdown_inrush | at most 2 mA | 1.704 mA | ff | extracted | shutdown_wake at ff |
| rail_test_hold | 0 bits | 0 of 256 | tt, ss, ff | extracted header and array | railtest |
| rail_test_tracking | at most 10 mV | 0.62 tt, 2.10 ss, 0.29 ff | tt, ss, ff | as rail_test_hold | railtest |
| rail_test_floor_level | at most 60 mV | 50.3 to 50.5 mV | tt, ss, ff | as rail_test_hold | railtest |
| rail_test_floor | at least 1 bit | 256 tt, 11 ss, 256 ff | tt, ss, ff | as rail_test_hold | railtest |
| access_split, access_errors | at least 100 mV, 0 bits | 330 and 389 mV, 0 bits | ss, -20 and 85 C | as read_access | access at ss |
| sense_margin | at least 0.5 ns | 0.659 ns at -20 C, 0.863 ns at 85 C | ss | as read_access | access at ss |
| row_driver_hold | at most 80 % | 56.8 tt, 54.0 ss, 60.7 ff, 58.6 sf, 54.0 fs | all | schematic row driver | rowdec_hold |
| model_recovery, model_clamp | within 15 % | 6.37 % and 0.17 % | tt | model against extracted transistors | model at tt |
| model_fast_wake, model_rail_test | within 15 %, 0 words | 0.32 %, 0 words | tt | as model_recovery | model at tt |
| sense_offset_sigma | at most 10 mV | 4.6 to 6.98 mV (30 samples) | all | schematic column and sense amplifier | sa_offset at every corner |
| sense_resolve | at most 0.9 ns | 0.711 ns at -20 C, 0.737 ns at 85 C | ss | as sense_offset_sigma | sa_offset at ss |
| bitline_split (array) | at most 0.4 ns | 0.080 ns worst (ss) | tt, ss, ff | extracted array alone | `signoff run signoff/devnap_array.toml` |
| vcell_recovery, from the clamp and from shutdown (header) | at most 15 ns | 4.87 and 5.45 ns worst (ss) | tt, ss, ff | extracted header alone | `signoff run signoff/devnap_header.toml` |
| port_hold, port_leakage (header) | at most 10 mV, 20 nA | 5.86 mV (ss), 9.52 nA (ff) | tt, ss, ff; ff | extracted header alone | as vcell_recovery |

Supply current for sizing a chip's supply, at ff and 1.32 V unless stated: the peak VDD current
is 1.43 mA in a wake from retention (sequence bench, ff sample 1), 1.70 mA in a wake from
shutdown (shutdown_wake bench), and 2.76 mA in a read (sequence bench, ff sample 1, the largest
of its reads).

The clamp holds the sleeping VCELL at these levels in the sequence runs, against the drv bench's
worst level at each corner, which the bench takes with the bitlines at VDD:

| Corner | tt | ff | sf | ss | fs |
| --- | --- | --- | --- | --- | --- |
| VCELL asleep (both samples, both patterns) | 0.819 to 0.821 V | 0.447 to 0.457 V | 0.781 to 0.783 V | 0.685 V | 0.388 to 0.396 V |
| worst retention voltage (drv, bitlines at VDD) | 0.15 V | 0.15 V | 0.12 V held, the lowest step | 0.12 V held, the lowest step | 0.23 V |

In sleep the bitlines sit at VSS. The rail-test screen holds the whole extracted array at that
bias, and at fs its worst seed keeps every cell down to 0.275 V and no lower (Rail-test screen,
below), so the sleeping rail at fs is 0.11 to 0.12 V above the worst cell of the array, against
0.16 to 0.17 V above the drv bench's figure from schematic cells.

In the wake VCELL rises above VDD by at most 38.0 mV at tt, 39.7 at ss, 36.2 at ff, 35.1 at sf
and 29.6 at fs, by coupling from the bitlines as they precharge, and a selected wordline by at
most 45.5 mV (sf), for a few nanoseconds. An earlier form of the sequence bench, which also wrote
all 32 words, saw up to 55.8 mV on a wordline.

## Sleep current by domain

The sleep bench at ff (1.32 V, 85 C) feeds each domain from its own source. The clamp holds
VCELL at 0.486 V in retention, VCELL falls to 7 mV in shutdown, and VPERI and the bitlines sit at
0 V in both.

| Domain | Source in the bench | Retention | Shutdown |
| --- | --- | --- | --- |
| array on VCELL, through the clamp or the off segments | cell feed of the header | 0.402 uA | 0.022 uA |
| periphery through the off VPERI switch | periphery feed | 0.049 uA | 0.049 uA |
| always on: sequencer | its own supply | 0.159 uA | 0.159 uA |
| always on: header and mode drivers, pull-down enable, ISO and DOUT gates | VDD | 0.090 uA | 0.090 uA |
| total | | 0.701 uA | 0.321 uA |

## Area

Only the array and the header are drawn (layout/devnap_layout.py, `make layout`). Both pass DRC
and LVS in their signoff configurations, and our LU.b and wide-metal rule script finds no
violation on either (`make rules`).

| Block | Size | Area |
| --- | --- | --- |
| devnap_array (1,536 devices) | 48.0 x 55.2 um | 2,647.7 um2 |
| devnap_header | 40.8 x 55.4 um | 2,260.3 um2 |

The row decoder, columns, sense amplifiers, control and sequencer are not drawn, so the area of
the whole macro is not known yet.

## Plots

Each plot is made by doc/plots.py from a run folder, and its footnote names the command. The run
folders are under build/ and are not committed. The commands under each plot made the runs and
give the figures quoted in the captions. The butterfly plot was made on the circuits of commit
2afe6f7, whose half-cell is the same as this commit's.

### First wake at tt

![First wake at tt](img/wake.png)

SLEEP, HDR_EN, PD, VCELL, VPERI and DOUT[7:0] from SLEEP falling to the end of the second read
after the first wake, mismatch sample 1 at tt, in the run that holds the checkerboard. The
dotted lines are the edges of the two first reads (0xFF, then 0x00 in row 15), and SLEEP rises
again after them for the second sleep. The wake time of this sleep, measured as
benches/readback.py measures it, is 81.77 ns with no bit wrong. The run is the sequence bench's
of the CI run of commit 4a1777a, whose sequence folders were copied to build/runs/ci_4a1777a:

    signoff run signoff/devnap.toml
    python3 doc/plots.py wake build/runs/ci_4a1777a/sequence/tt_sample_1

### Read at the slow corner

![Read at ss and -20 C](img/read.png)

CLK, the selected wordline, SAE, the sense-amplifier inputs and DOUT of the slowest bit of the
access bench at ss and -20 C, on the extracted header and the reduced view of the extracted
array that the read_access row uses. The script picks the read and bit whose DOUT moves last,
which is address 30, bit 3, at 2.762 ns after CLK. The same run gives the read_access figure at
-20 C in the tables, and 2.960 ns at 85 C. The run is the access bench of the CI run of commit
c6dbbd9:

    signoff run signoff/devnap.toml
    python3 doc/plots.py read build/signoff/devnap/spec/access/ss_temp_-20

### Read butterfly of the worst sample

![Read butterfly](img/butterfly.png)

The rsnm bench writes the transfer curves of its 32 half-cells (rsnm.dat), and the script
finds their margins with the lobe measure of benches/rsnm.py. Over the 80 samples of the run (16
at each corner, 1.08 V) the worst cell is cell 6 of fs sample 10, with 170.7 mV storing 1 and
240.0 mV storing 0, the same worst figure as the read_stability_q1 row. The grey curves are the
other 15 cells of that sample. The largest squares are not drawn.

    signoff sim signoff/devnap.toml rsnm --corner tt,ss,ff,sf,fs -j 1 --out build/helper_datasheet/rsnm
    python3 doc/plots.py butterfly build/helper_datasheet/rsnm/spec/rsnm

### Retention voltage

![Retention voltage of every drv sample](img/retention.png)

Each point is one mismatch sample, at the highest retention voltage of its 16 cells storing 0
(q0_v) or of its 16 cells storing 1 (q1_v), with the wordlines at VSS and the bitlines at VDD. A
cell that keeps its data at every step reads 0.12 V, the lowest step of the rail, and the count
under each corner gives the samples that finished. All 16 samples finish at every corner, and
the worst are those of the retention_voltage row: 0.15 V at tt and ff and 0.23 V at fs. At ss and
sf every sample keeps its data through the 200 us hold at 0.12 V, so the points there give the
lowest step held, not a retention voltage. The run is on the drv bench of commit c6dbbd9; since
then only a comment of its deck has changed, and not the half-cell:

    signoff sim signoff/devnap.toml drv --corner tt,ss,ff,sf,fs --samples 16 -j 2 --out build/h_drv/final_corners
    python3 doc/plots.py retention build/h_drv/final_corners/spec/drv

### Rail-test screen

![Screen levels against the drv bench](img/screen_cdf.png)

The screen holds the sleeping extracted array and header (columns and the wordline drivers' last
stages as schematics) at each VCELL_TEST level for 5 us, stepping
down from 0.5 V in 25 mV steps to 0.1 V, and reads all 256 storage nodes after each return to
VDD, with the checkerboard and with its inverse. Each run's level is the lowest at which both
patterns came back, every level above it having passed too. The solid steps are the cumulative
distribution of that level over eight fixed seeds at each corner, and the dotted steps the drv
bench's retention voltages of its 16 samples of 32 cells, as in the seed method of statistical
minimum-voltage testing (Kim, Zhang and Kim, Fig. 7).

| Corner | Lowest passing level, seeds 1 to 8 | Worst | Runs that stopped |
| --- | --- | --- | --- |
| tt | 0.100 V for every seed | 0.100 V | none |
| ss | 0.100 V for every seed | 0.100 V | none |
| ff | 0.150 V, 0.175 V for seed 5 | 0.175 V | none |
| sf | 0.100 V for every seed | 0.100 V | none |
| fs | 0.250 V, 0.275 V for seed 5 | 0.275 V | none |

Every level was screened over all 256 cells, and all 80 runs finished. At tt, ss and sf no seed
failed at 0.1 V, the lowest level screened, because a 5 us hold is shorter than the time in which a floating storage node
loses its charge at those temperatures, so the screen measures retention through a short hold
and not the static retention voltage. At fs, the corner of the highest retention voltage, the
whole array's worst cell sits 25 to 50 mV above the worst of the drv bench's 32-cell samples;
the two differ both in the number of cells and in the bitline bias (VSS here, VDD in the drv
bench).
The screen
runs with the drv bench's leakage tolerances (ABSTOL 1e-15 A, CHGTOL 1e-18 C), without which
every ss run had stopped in the solver; the other corners gave the same levels with and without
them. The screen's highest level is 0.275 V, against the specification's 0.5 V. The screen took
193 CPU minutes for its 80 runs:

    signoff sim benches/screen.toml screen --corner tt,ss,ff,sf,fs --samples 8 --at inverse=0,1 -j 8 --out build/runs/screen_tol/screen
    signoff sim signoff/devnap.toml drv --corner tt,ss,ff,sf,fs --samples 16 -j 2 --out build/h_drv/final_corners
    python3 benches/railtest.py levels --dir build/runs/screen_tol/screen/spec/screen
    python3 doc/plots.py screen_cdf build/runs/screenplot_tol

The production sequence was run once on the whole macro at tt, with the sequencer RTL through
d_cosim and the extracted array and header. Each pattern was held at 0.5 V through VCELL_TEST
for 5 us, with VCELL within 0.62 mV of the pin, and the macro was then woken at SETTLE = 2 and
all 32 words were read. The checkerboard and its inverse both read back with no bit wrong, and
each wake took 81.8 ns (30.9 CPU minutes):

    signoff sim benches/screen.toml screen_wake --corner tt --samples 0 -j 1 --out build/h_swake/tt

`make screen` runs the same steps into build/screen. The plot's folder above holds the two
runs as screen and drv.

### Layout of the array and header

![Array and header layout](img/layout.png)

NWell, Activ, GatPoly and Metal1 to Metal3 of the drawn array and header, flattened from the GDS
that `make layout` writes.

    make layout
    python3 doc/plots.py layout build/layout

## Open items

Each item stands in signoff/pending with its reason and figure. None of them is a row of the
specification that fails.

- The LU.b and wide-metal rows of the array and header are judged by `make rules` in CI,
  because signoff gives our rule script, which reads the GDS, no figure.
- Segment 2 of the header left open (a planted fault) now fails model_recovery at 18.2 %, but
  has no [[fault]] entry in CI, because it would rerun the whole model bench for the row that
  segment 1's entry already catches.
- At tt, ff and fs the march runs at reltol 1e-3, which moves the read dip by up to 3.4%
  against 5e-4.
- The drv bench holds its bitlines at VDD rather than at VSS as in sleep. At ss and sf every
  sample keeps its data through the 200 us hold at the staircase's lowest step, so 0.12 V there
  is the lowest step held, not a retention voltage: that hold is short at -20 C.
- The control block's delay cells are not yet protected in a flow run, and the flow blocks
  keep the stock core margin, because the control block, rowdec, columns and sense amplifiers
  are not drawn yet. Setup and hold are taken with all inputs moving together on the reduced
  array view and with the benches' CLK driver and load only, and the wake against SETTLE is
  simulated at tt and ss without mismatch only.
