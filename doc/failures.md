# Design failures

Each note gives what failed, its cause and the fix. The runs named are ngspice runs of the
typical corner unless a note says otherwise.

## Devices dropped from the half-cell

The first half-cell named its transistors m1 to m3. The kit's sg13_lv_nmos and sg13_lv_pmos
are subcircuits around the PSP model, so ngspice would not take them as MOS cards.
Every device in our own cells is now an x instance.

## Header on in sleep

The first header drove the segment gates straight from HDR_EN, so the active-low PMOS
segments were on while the macro slept and the clamp carried no current. An inverter on the
always-on supply now makes the first gate, and the staggered gates follow it.

## Operating point of the awake macro

A DC operating point of the whole macro with the clock running did not converge under gmin
or source stepping, and ngspice would then have gone on from a transient start with
metastable latches. Every macro bench now starts from the operating point of the macro held
asleep by reset. That operating point converges, and the sequence and sleep benches take the
settled rail levels from it.

## Every cell metastable in the operating point

With the cell data given by .nodeset, gmin stepping dropped the node sets and all 256 cells
came out of the operating point at q = qb = 0.27 V on a 0.58 V rail. The crowbar current of
the array held VCELL at 0.93 V after wake, and the run stopped with 'timestep too small' at
11.7 ns, 1.7 ns after HDR_EN rose, in every variant of tolerance, solver and supply that we
tried. A run without the array went through. The benches now hold only the low node of each
cell at 0 V with .ic, which carries no current, so the high node settles on the clamped rail
and the operating point is the sleeping macro's own.

## Input latches powering up closed

A wake starts at a rising edge, so the transparent-low input latches powered up closed and
sat at mid-rail while VPERI ramped. ISO_N now holds them reset until the edge that raises
READY.

## Time step too small at a loose tolerance

reltol = 2e-3 with trtol = 10 stopped with 'timestep too small' on the clock net within the
first cycle. The benches keep ngspice's default truncation tolerance.

## Supply and reset ramps into kit cells

A reset source that rose over 2 ns from time 0 stopped the run near 1 ns with 'timestep too
small'. The reset source now has 0.1 ns edges. The host logic's supply kept a 2 ns ramp from
0 V for longer, which went through at tt and sf but stopped the access bench at ss and 85 C
at 1 ns in the same way, so the host supply is now at VDD from the operating point on.

## The RTL sequencer missed its reset

In the sequence bench, Icarus sees every d_cosim input at 0 from time 0, so a reset held low
from the start gives no falling edge and the state stays unknown. The bench's reset source
now rises and falls again at 2.5 ns. The XSPICE output bridges start at 0 before the first
event, so the sequencer's outputs are defined to be low in sleep (HDR_EN, ISO_N and READY),
and the macro makes ISO from ISO_N with an always-on inverter.

## d_cosim and a separate operating point

An `op` before the transient ran the Icarus simulation once, and the transient then found
it spent ('This VVP simulation has already run and can not be reused'). The sequence bench
therefore takes the operating point of the sleeping macro from the transient's own initial
solution.

## Retention-voltage rail with one shared feed

With all 32 half-cells of the drv bench on one 2 kOhm rail node, every mismatch sample
stopped with 'timestep too small' as the rail rose again from about 0.2 V. Each cell now has
its own 2 kOhm feed from a filtered stepped source.

## Retention voltage read on the rail edge

With 0.2 us rail edges, cells flipped on the edge rather than on the low rail, which made the
retention voltage pessimistic (0.21 V against 0.12 V at typical for the nominal cell). The
rail now moves with 5 us edges, and the lowest step is 0.12 V, below which fs samples stopped
with 'timestep too small'.

## Sense offset that followed the last read

The first StrongARM drove the drain-side devices of its NAND output latch from set_n and
reset_n. Their gate capacitance then depended on the stored bit, so the two outputs carried
different loads and the nominal offset was 27 mV at typical. The latch outputs now drive the
source-side devices, which brought it to -1.8 mV, and the previous read moves it by less than
1 mV.

## Offset sigma of 19 mV

The 1/0.2 um latch NMOS pair refers its mismatch to the input about one to one, so widening
the input pair alone did not help, and long latch devices moved the problem to the latch
PMOS. Area on both latch pairs and a 12/0.25 um input pair give 6.2 to 8.3 mV over 30 samples
at the five corners.

## Offset search at the threshold

With a split within 0.05 mV of the offset, the latch outputs sat at 0.44 V for 1.4 ns and
DOUT had not settled when the run ended (2 of 30 samples at ss). Each step of the search now
runs 4 ns past sense enable.

## Sleeps too long for CI

A 2 ms sleep, long enough for VCELL, VPERI and the bitlines to settle at the cold corners,
cost about half an hour of CPU in the first sequence bench, because the floating periphery
kept the steps far below TMAX. Always-on NMOS devices now pull VPERI and every bitline to 0 V
in sleep, released on a wake before the first header segment turns on, so only VCELL moves
while the rail settles.

## The sequence bench did not fit CI

A first CI run took the ten sequence runs side by side with everything else, and after 65
minutes of CPU none of them had finished. The bench now starts from the operating point of the
sleeping macro holding the checkerboard, writes only the inverse, and feeds the co-simulated
sequencer from digital sources, which makes 47 cycles and two sleeps a run.

## Whole-macro runs that stop at some corners

At the macro benches' first reltol of 2e-3, ngspice stopped with 'timestep too small' in the march
at ss (12.6 ns, in the wake), fs (212.6 ns), ff (571.6 ns) and sf (1251.4 ns), and in the access
bench at ss and -20 C (12.6 ns). After the bench drove its inputs through kit buffers the stops
moved (ss 12.65 ns, ff 171.6 ns, sf 92.35 ns) but stayed.

We wrote every node up to the stop and read the last accepted points. Each stop follows an
accepted step of 0.14 to 0.41 ns taken straight across a fast switching event: at ss the
periphery powering up through the first VPERI segment while the header's staggered gates
switch, at ff and sf the write tap of the self-timed delay chain and the pulse-end mux. A few
isolated stack nodes of kit cells sit past a rail by gate coupling there (a sequencer
flip-flop's NMOS stack node at -0.18 V at ss, the pulse-end mux's PMOS stack node 0.14 V above
VDD at ff).

The runs that followed, on the drawn array and header, took a 40 ns window of the march at ss
and reltol 2e-3, which stops at 12.17 ns and costs about 2.5 CPU minutes, and the whole march at
ss at reltol 1e-3, which stops at 991.6 ns in the read of row 7. One run each:

| Change | 40 ns window at ss, reltol 2e-3 | whole march at ss, reltol 1e-3 |
| --- | --- | --- |
| none | stops at 12.17 ns | stops at 991.6 ns |
| Sparse in place of KLU | | stops at 991.6 ns, the same time to five digits |
| itl4 = 50 in place of 10 | stops at 12.17 ns, the same time | |
| host clock buffer replaced by an ideal copy of its source | stops at 11.85 ns | |
| sequencer replaced by sources that repeat its outputs | passes | |
| sequencer kept, its outputs left open, the macro fed by those sources | stops at 12.57 ns | |
| as above, the sequencer's four flip-flops removed | passes | |
| as above, the sequencer's gates removed, flip-flops kept | passes | |
| TMAX 0.25 ns in place of 2 ns | | stops at 1151.6 ns |
| reltol 5e-4 | | runs to its end: 13,292 time points, 1,912 CPU s, 0 errors, access 2.656 ns |
| chgtol 1e-15 in place of 1e-14 | passes, 352 time points against about 180 | |
| chgtol 1e-16 | passes, 637 time points | stopped after 17 CPU minutes to free the cores, not finished |

What these show:
- The solver is not the cause: KLU and Sparse stop at the same time to five digits.
- Newton does not fail for want of iterations: fifty in place of ten change nothing. Since the
  step is then cut by eight at each failure down to 2.5e-21 s, where every node's capacitance
  dominates its conductance, the state that the last long step accepted is one from which no
  step converges.
- The node that ngspice names is only the first node in its numbering that had not converged.
  It is the host clock buffer's inner node in every run, and the host reset buffer's once the
  clock buffer is gone; both are static at the stop.
- Bisection by taking blocks out does not isolate one device: every removal changes the step
  sequence and moves or removes the stop, and the sequencer's flip-flops alone, or its gates
  alone, both pass.
- ngspice's truncation-error test compares each charge step with reltol times the charge or
  chgtol, whichever is larger. With chgtol at its default of 1e-14 C and every node of the macro
  holding a few fC, chgtol governs every node, so the step control barely sees a fast event on
  a small node, which is how the long steps across those events were accepted. A tighter
  chgtol removes the stop in the window, at two to three and a half times the time points.

The cause is therefore a long step accepted across a fast event on a small node, which
ngspice's charge tolerance lets through, and not one device whose model is rough. A tighter
charge tolerance is the fix that the evidence points at, but at its measured cost the five
marches and ten sequence runs no longer fit the CI budget. The march instead runs at reltol 5e-4
(a tighter tolerance, not an option standing in), which took the run at ss to its end at 1.3
times the CPU of the stopped run's rate. In the CI run of commit f377cdf two of the ten sequence
runs stopped in the same way, both in the first wake at 5.032 us and both at the 1.08 V corners
(ss sample 2 and sf sample 1, -20 C). The decks that signoff wrote for those two runs, run again
by ngspice with reltol 5e-4 added, both ran to their end: wake 82.49 and 82.05 ns, 0 first-read
and retention errors, splits 306 and 369 mV, gaps 0.02 and 0.03 mV, at 8,837 and 8,791 time
points and 1,321 CPU seconds each, 1.38 times a run at 1e-3. The other two decks at 1.08 V (ss
sample 1 and sf sample 2) also ran to their end at 5e-4, in 1,254 and 1,119 CPU seconds, but in
ss sample 1 VCELL then drifted 17 mV below its sleeping level (the next note). At reltol 2.5e-4
the decks of ss samples 1 and 2 and sf sample 1 ran to their end in 1,385, 1,310 and 1,270 CPU
seconds, about 1.4 times a run at 1e-3, with gaps of 0.00 to 0.03 mV. Taken by all ten sequence
runs, that tolerance would add about 60 CPU minutes to CI, past its 400-minute budget, so the
sequence bench sets reltol 2.5e-4 only at 1.08 V and -20 C, the ss and sf corners, where all four
stops of the march and the sequence at 1e-3 were seen. tt, ff and fs keep 1e-3, and none of
their six runs in that CI run stopped. (From commit d17c2dc to 56732fd the deck tested the supply
alone, which put fs at 2.5e-4 as well; in the CI run of 56732fd its two runs took 21.8 minutes
each at 11,378 and 11,436 time points, against 6,277 and 6,220 at 1e-3 in the CI run of
f377cdf.) A tighter chgtol costs more, and the tolerance tightened across
the wakes alone stopped in the wake itself (a later note).

Three attempts are recorded for these stops: the solver, the Newton limit and the step bound
(no change), a tighter chgtol (cures the window, two to three and a half times the points), and
a tighter reltol (5e-4 cures the march at ss; 2.5e-4 cures the sequence runs at 1.08 V, 1.3 to
1.4 times the CPU). The last is the fix in the benches now.

## A sleeping rail that drifts at one tolerance

The sequence deck of ss sample 1, run with reltol 5e-4, reported VCELL 16.97 mV below the
operating point of the sleeping macro at the start of the second window, where the run at 1e-3
had 0.01 mV, which failed retention_window_settled and sleep_rails_settled. Its first 5 us
window, asleep from that operating point, shows why. At 1e-3, 2.5e-4 and 1e-4 every node stays
at its operating-point value to five digits. At 5e-4 VCELL falls from 0.77728 to 0.77351 V, and
weakly held nodes elsewhere (inner nodes of the host's tie cells, the row drivers' stack nodes)
move by 1 to 10 mV with it, in the same number of time points. The second sleep at 5e-4 then
settles flat at 0.7603 V. A tolerance that is tighter and one that is looser both hold the
operating point, so the drift is a numerical fault of that one tolerance on nodes held only by
picoamperes, not the macro. The deck of sf sample 2 at 5e-4 held its level (0.84418 to 0.84420
V over the same window). We did not find why 5e-4 alone drifts; the bench uses 2.5e-4.

## The operating point of the sleeping macro

With VPERI and the bitlines pulled to 0 V in sleep, the whole periphery sits at 0 V with every
device at zero bias. ngspice gives the kit's OSDI devices no gmin, so those nodes have almost no
conductance. The operating point reported a singular matrix on latch nodes and on the PSP noise
nodes, and dynamic gmin stepping failed over into true gmin stepping, which had not finished
after 10 minutes at ss. rshunt = 1e12 puts 1 pS on every node, the gmin that ngspice gives its
built-in devices, and the operating point then converges in about 2 minutes at ss. At 1.3 V
that is 1.3 pA a node, against the sleep current's 1 uA and the array leakage's 0.4 uA.

## XSPICE cuts the truncation tolerance

Any 'A' device makes ngspice reduce trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which multiplies the time points. In the sequence bench at tt that doubles the run:
15,016 time points and 1,841 CPU seconds at trtol 1, against 6,696 points and 909 s with
xtrtol = 7, the value that every other bench runs at. The bench keeps xtrtol = 7 for the CI
budget; its comparison is in the next note, and it moves three printed figures by more than 1%.

## Simulator options and their comparisons

The macro benches run with `method=gear rshunt=1e12 klu` at ngspice's default reltol of 1e-3.
The march runs at reltol 5e-4, the sequence bench at 2.5e-4 at 1.08 V (both for the stops above),
the sleep bench with trapezoidal integration, and the sequence bench adds xtrtol = 7. Each
option was compared with a run of the same bench at the same corner, one run each. The sleep
runs and the sequence runs at ss and sf are the decks of the CI run of commit f377cdf run again
by ngspice with the options named; the sequence runs at tt came before them.

| Bench and corner | Options | Figures | CPU |
| --- | --- | --- | --- |
| sleep, ff | gear, rshunt 1e12, KLU, reltol 1e-3 (the bench's until now) | idd 0.88387 uA, array 0.56534 uA, VCELL 0.9569 V, gaps 0 mV, vcell_cap_pf 0.3910 | 162 s |
| sleep, ff | gear, reltol 2.5e-4 | idd 0.88387 uA, vcell_cap_pf 0.3939 | 239 s |
| sleep, ff | gear, reltol 1e-4 | idd 0.88387 uA, vcell_cap_pf 0.3961 | 389 s |
| sleep, ff | trap, reltol 1e-3 (the bench's now) | idd 0.88415 uA, array 0.56534 uA, always-on 0.23248 uA, gaps 0 mV, vcell_cap_pf 0.3979 | 133 s |
| sleep, ff | trap, reltol 5e-4 | idd 0.88392 uA, vcell_cap_pf 0.3983 | 159 s |
| sleep, ff | trap, reltol 1e-4 | idd 0.88387 uA, always-on 0.23220 uA, gaps 0 mV, vcell_cap_pf 0.3982 | 245 s |
| sleep, ff | gear, KLU, reltol 1e-3, no rshunt | idd 0.88282 uA, array 0.56464 uA, VCELL 0.9570 V, gaps 0 mV, vcell_cap_pf 0.3908 | 163 s |
| sequence, tt, sample 1 | reltol 1e-3, xtrtol 7 (the bench's) | wake 81.707 ns, split 456.3 mV, gaps 1.52 mV, recovery 1.952 ns, inrush 1.127 mA, pd_lead 0.1990 ns | 909 s |
| sequence, tt, sample 1 | reltol 1e-3, trtol 1 (XSPICE's own) | wake 81.684 ns, split 459.4 mV, gaps 1.52 mV, recovery 1.901 ns, inrush 1.209 mA, pd_lead 0.2067 ns | 1,841 s |
| sequence, tt, sample 1 | reltol 5e-4, trtol 1 | wake 81.680 ns, split 459.2 mV, gaps 1.37 mV, recovery 1.896 ns, inrush 1.220 mA, pd_lead 0.2084 ns | 2,493 s |
| sequence, ss, sample 2 | reltol 5e-4, xtrtol 7 (the bench's) | wake 82.492 ns, split 306.3 mV, gaps 0.02 mV, recovery 2.919 ns, inrush 0.809 mA, pd_lead 0.3576 ns | 1,321 s |
| sequence, ss, sample 2 | reltol 5e-4, trtol 1 | wake 82.463 ns, split 304.5 mV, gaps 0.02 mV, recovery 2.859 ns, inrush 0.823 mA, pd_lead 0.3682 ns | 2,570 s |
| sequence, sf, sample 1 | reltol 5e-4, xtrtol 7 (the bench's) | wake 82.047 ns, split 368.5 mV, gaps 0.03 mV, recovery 2.103 ns, inrush 0.958 mA, pd_lead 0.2423 ns | 1,321 s |
| sequence, sf, sample 1 | reltol 5e-4, trtol 1 | wake 82.027 ns, split 367.2 mV, gaps 0.03 mV, recovery 2.066 ns, inrush 1.003 mA, pd_lead 0.2475 ns | 2,465 s |

The runs at 2,465 to 2,570 s shared the cores with five others, so their CPU times read high.

- rshunt = 1e12 moves the sleep current by 0.12% and the clamp level by 0.09 mV against the run
  without it. It stays because the operating point of the sleeping macro does not converge
  without it at ss (see the note on that operating point).
- KLU changes no figure: the sleep current was 0.884 uA with KLU and with Sparse at ff, and the
  march at ss stops at the same time with both. It cut the sleep bench at ff from 20.3 to 3.0
  CPU minutes and the access bench at ss from 6 to 4.8.
- gear: its damping put vcell_cap_pf, the rail charge of the wake over its voltage step, 1.8%
  below the trapezoidal runs, which agree within 0.1% from reltol 1e-3 to 1e-4; gear closes in on
  them only slowly as the tolerance tightens. The sleep bench now runs with trap (`.option
  method=trap` in its deck), whose figures at 1e-3 lie within 0.12% of trap at 1e-4, at less CPU
  than gear. The other benches keep gear; their printed figures have not been compared with
  trap.
- xtrtol = 7 at reltol 1e-3 or 5e-4 moves wake_ns, split_mv and the gaps by 0.7% or less (the
  gaps by 0.15 mV), but pd_lead_ns (row pull_down_release, limit at least 0 ns) by 2.1 to 4.5%,
  recovery_ns by 1.8 to 3.0% and inrush_ma by 1.7 to 7.6% against trtol 1, whose peak the coarser
  time points cut. At reltol 2.5e-4, the bench's tolerance at 1.08 V, xtrtol = 7 gives ss sample 2
  and sf sample 1 within 0.9% of trtol 1 at 5e-4 on every figure (recovery 2.880 and 2.081 ns,
  inrush 0.818 and 0.994 mA, pd_lead 0.3703 and 0.2459 ns, wake 82.478 and 82.033 ns, split 306.0
  and 366.8 mV, gaps 0.02 and 0.03 mV). At tt, ff and fs the bench keeps 1e-3, where the three
  fast-edge figures stay up to 7.6% off at tt (ff was not compared). At fs the CI runs of commit
  f377cdf (1e-3) and 56732fd (2.5e-4), on the same circuits, differ by 6.6% on inrush_ma (0.836
  against 0.895 mA), 3.4% on pd_lead_ns (0.2814 against 0.2913 ns) and under 1% on the other
  figures. 2.5e-4 at all three would add about 45 CPU minutes to CI, past its budget, so those
  corners are listed open. The inrush with trtol 1, 1.22 mA at tt, is
  within the architecture's 2 mA.

The march at tt and ff now runs at ngspice's default reltol of 1e-3, and at 5e-4 only at
1.08 V (ss, sf and fs), which saves about 14 CPU minutes in CI. Against the CI run of commit
5eb2f5d at 5e-4, one run each at 1e-3 (build/runs/march_1e3) gave 0 errors at both corners,
wl_glitch_mv 12.365 and 18.479 against 12.449 and 18.452 (within 0.7%), split_mv 476.1 and 629.5
against 475.4 and 636.1 (within 1.0%), access_ns 1.868 and 1.503 against 1.844 and 1.488 (1.3 and
1.0%), and read_dip_pct 2.237 and 2.361 against 2.193 and 2.283 (2.0 and 3.4%, 0.5 and 0.9 mV),
at 10,131 and 10,438 time points against 13,595 and 13,968. The read dip and, at tt, the access
time move by more than 1%, so tt and ff stay listed open (sim_options). The run at fs, then at
5e-4 through the deck's supply test, gave the CI run's figures and its 13,029 time points exactly.
The decks now test the temperature as well, so fs (1.08 V, 85 C) keeps 1e-3 too. One run at fs at
1e-3 (build/runs/march_fs_1e3) ran to its end with 0 errors at 9,420 time points: wl_glitch_mv
10.214 against 10.232, split_mv 407.1 against 410.1, access_ns 2.403 against 2.397 (all within
0.7%), and read_dip_pct 2.526 against 2.445 (3.3%, 0.87 mV), so fs is listed with tt and ff.

## Tolerances changed in the middle of a run

We tried to tighten the sequence bench only across its two wakes, with `stop when time > T`,
`run`, `option reltol=5e-4 trtol=1`, `delete all` and `resume`, and back to the bench's values
after the reads. All three decks so changed (tt sample 1, ss sample 2, sf sample 1) stopped with
'timestep too small' inside the first tightened window, at 5.040, 5.060 and 5.089 us, the tt one
where the bench's own options run to the end. The sleep bench at ff, tightened to 2.5e-4 and
trtol 1 from 5 to 50 ns only, stopped at 59.95 ns, just after the options went back. We did not
look further into why a change of options at a stop fails where the same options from the start
run. The model's read bench uses the same construct across its VPERI ramp, where it ran to its
end.

The opposite change failed in the same way. To save CPU we ran the sequence bench at 2.5e-4 up to
its writes of the inverse, at the default 1e-3 across those 32 writes, and at 2.5e-4 again from
the last write on, changing reltol alone at each stop. All eight runs that started (tt, ss, ff and
sf, both samples, `signoff sim` in a scratch clone) stopped with 'timestep too small' on the host
clock buffer's inner node at the first clock edge after the first change, 5.14 to 5.15 us, and
the other two were not started. A change of tolerance at a stop is therefore not used in any
bench with the co-simulated sequencer.

## DAC bridges on the macro pins

The first digital-source version of the sequence bench drove the macro's analog pins from the
digital events through DAC bridges. With TMAX at 20 us for the sleeps, the run stopped with
'timestep too small' at a falling clock edge. The pins are now PWL sources whose edges the
stimulus generator writes from the same event times as the digital source file, so the
co-simulated sequencer and the macro see the same edges and no bridge sits on the clock.

## Digital source times rounded together

The first d_source file of the sequence bench wrote its times in seconds with six digits, so
two events 0.15 ns apart at 2 ms printed as the same time and d_source refused the file. Times
now carry twelve digits.

## Cell nodes of the extracted array

The extracted array is flat, so a cell's storage nodes are xcell_ROW_COLUMN_q and _qb, and an
.ic on the schematic's xcell_ROW_COLUMN.q is ignored with a warning. The first sleep run on the
drawn array started from a random array that way. The stimulus generator and the decks now use
the flat names.

## Retention-voltage staircase stops at the cold corners

At ss and sf, 2 of 16 drv samples stopped with 'timestep too small' as the rail rose again
from its lowest steps, and 1 of 16 at the ss_bcs crossing. On a 0.25 V rail at -20 C a storage
node is held by femtoamperes and carries about 0.1 fC, far below the default ABSTOL (1 pA) and
CHGTOL (10 fC), so the solver let storage nodes drift, cells seemed to lose data that they keep,
and some runs could not continue. Raising rshunt to 1e16 alone only moved the stops (7 of 80),
and ITL4, first-order Gear and a 2 us TMAX did not remove them. The bench now sets abstol=1e-15
and chgtol=1e-18, rshunt=1e16 (the configuration's 1 pS draws more than the pull-up supplies near
0.17 V at -20 C) and Gear integration, which the crossings configuration does not set. Every run
at the five corners and five crossings finishes (runs build/h_drv/final_corners and
build/h_drv/final_crossings). Tighter tolerances (abstol 1e-17, chgtol 1e-20, reltol 1e-4) give
the same levels and splits within 0.1 mV on four samples. The cold-corner figures fell from 0.25
to 0.33 V to the 0.12 V floor at ss and sf, and tt fell by 2 to 5 steps, so the earlier cold
figures were numerical. A DC transfer curve of the nominal half-cell at ss and -20 C has a peak
gain of 5.8 at 0.12 V. Because every sample at ss and sf now reaches the floor, the bench also
prints the smallest held split at the lowest level (q0_split_mv, q1_split_mv), which shows the
mismatch of each sample.

## A rail crossing taken before the wake began

benches/rails.py had two copies of the crossing search that benches/readback.py already has, and
both accepted a crossing whose later sample lay after the start time, even when the crossing
itself lay before it. Two test waveforms with a 130 ns HDR_EN ramp that began before SLEEP fell
passed that way. rails.py now uses readback's crossing search and keeps only crossings after the
start, and those test waveforms raise HDR_EN after SLEEP falls, as the sequencer does. Every
figure of the ten sequence runs of the CI run of commit f377cdf and of the sleep run at ff reads
the same with the new script.

## The crossings configuration refused

The first `make crossings` stopped at once: signoff wants every bench of a configuration of kind
analog to instantiate one of its listed cells, and rsnm and drv use only the half-cell and cell.
Those two are now listed in benches/crossings.toml with their schematic and no layout.

## CI over its time budgets

The CI run of commit f377cdf took 62.9 minutes against the 60-minute budget, at 344 CPU minutes.
signoff started the alias bench 35 minutes in, after every other macro run, and it ran on alone
for its last 19 minutes. Putting the alias bench first among the benches of signoff/devnap.toml
changed nothing: a trial configuration showed that signoff starts the runs in the order of the
rows, the included locked rows ahead of our own, and the alias row is our own. The next CI run
was stopped 16 minutes in, with the marches and sequence runs holding every core, because a
schedule of the measured run times put the alias bench's start at about 43 minutes and the end
near 67. `.ci/run` now runs signoff with about two and a half runs a core (20 on this machine),
so that the alias bench starts within the first ten minutes and the runs share the cores, and
the long benches' time-outs allow for that sharing (110 minutes). That CI run (commit 5eb2f5d)
passed, with the alias bench started 20 minutes in, but it took 63.9 minutes and 480 CPU minutes:
sharing the cores raised each run's CPU time (the fs sequence runs had taken over 22 CPU
minutes, against 15 alone, before they ended), so the wall time gained little and the CPU budget was lost. `.ci/run`
is back to one run a core.

The alias bench is gone. The power bench, whose row is locked and so starts among the first runs,
now writes {~ADDR[2:0], ADDR[4:0]} to all 32 words, checks every cell's storage nodes for it
(address_alias), and then alternates ten writes and reads of the inverse words for the power
window and for data_bit_order. That is 57 cycles against 23 and 67 for the two benches before.
The tight tolerances also moved to the cold 1.08 V corners alone (the notes above). The CI run of
commit 56732fd, with the march at 1e-3 at tt and ff only and the sequence bench at 2.5e-4 at fs
too, took 59.95 minutes and 415.6 CPU minutes. The CI run of commit 6bb5d4b, with fs at 1e-3 in
both, took 52.4 minutes and 359.7 CPU minutes, within both budgets.

## Sense enable one delay cell early

tests/faults/sense_enable_early_tap.patch takes SAE from the second delay cell. At ss the split
at sense enable still reads 184.6 and 248.9 mV at -20 and 85 C, against 330.9 and 388.0 mV
without it, so access_split (at least 100 mV) stays met: one delay cell is within the split's
margin. The access bench now also prints sae_margin_ns, the time from a 100 mV split at a
sense-amplifier input pair to SAE at 50% of VDD, and the row sense_margin holds it to the 0.5 ns
of the read-access budget. The fault brings it from 0.657 and 0.858 ns to 0.151 and 0.286 ns, so
sense_margin fails and the patch has a [[fault]] entry (runs build/helper_sense/clean and
build/helper_sense/fault of the access bench at ss, 428 and 480 CPU seconds for both
temperatures).

## A model that followed its own header

The model took the on-resistance of each VCELL segment from the extracted header of the same
run. A segment left open in the layout then went into the model as well, so neither model row
could fail on it. The model now gives each segment its drawn width from the header schematic
(w_segment1_um to w_segment4_um) times one on-conductance per micron (g_on_us_per_um), which the
header bench measures with all four gates on at once, so an open segment only lowers the unit
conductance. On the clean header the model bench at tt gives model_recovery 2.81% (model 1.868
ns, transistors 1.922 ns), model_agreement 0.10% and model_clamp 0.013% (run
build/helper_model/clean, 425 CPU seconds).

tests/faults/header_segment_open.patch takes segment 1's drain to vddc in the schematic and the
layout alike. The header still passes DRC, LVS and vcell_recovery (5.11 ns worst, at ss). At tt
the model bench reads 364.7 uS/um against 405.5 uS/um, and the model's recovery of 1.965 ns
against the transistors' 2.462 ns fails model_recovery at 20.2%, while the transistor wake stays
at 81.72 ns (run build/helper_model/fault_seg1). Segment 2 opened the same way
(tests/faults/header_segment2_open.patch) gave 2.087 against 2.406 ns, 13.3%, within the row,
because the unit conductance then falls by a fifth and the model slows with the transistors (run
build/helper_model/fault). It stays as a listed miss.

## Planted faults that the rows do not catch

Three planted faults were built on copies of the project and run at their rows' corners. Two
of them still fail no row, and each is listed open:
- Segment 2 of the header left open (tests/faults/header_segment2_open.patch), in the note above.
- The sleep bench cut short (tests/faults/sleep_cut_to_20us.patch), in the note on the sleep
  bench's shutdown below.

Sense enable gated with ADDR[0] (tests/faults/sense_enable_odd_only.patch) read 32 bits wrong at
ss, but benches/readback.py then stopped without printing the access time or the split, so
read_access and access_split gave no value, which signoff does not count as a catch. The access
bench now prints its error count even when the read takes no access time, the row access_errors
holds it to 0, and the patch has a [[fault]] entry on that row.

## The model's read bench on the VPERI ramp

The model's read bench drives VPERI from 0 V to VDD in 2.5 ns. At ngspice's default tolerances it
stopped with 'timestep too small' at 11.65 ns, 1.4 ns into the ramp, and named node cs. Only the
ramp and the 3 ns after it run at reltol 5e-4 and trtol 1 (`stop when`, `option`, `delete all`,
`resume`), and the run goes to its end in 155 CPU seconds.

## Sleep samples that stopped before the sleep

At ff, six of eight mismatch samples of the sleep bench stopped with 'timestep too small' at
136 ns, in the active cycles before the sleep, on a node of the host's clock buffer under
trapezoidal integration. The deck still printed currents from a window that began before time
zero. The sleep bench now starts from the operating point of the sleeping macro, as the
sequence bench does, so no active cycle comes before its current windows, and it quits with an
error when the run ends before its last window. With gear integration at ngspice's default
tolerance the run then stopped 1 ns after E1 of the wake from shutdown, again on the clock
buffer's internal node, so the deck runs at reltol 2.5e-4, which the sequence bench already uses
at ss and sf.

## A host clock edge sharper than a clock tree's

The host drove CLK from an sg13g2_buf_8 with nothing else on its output. Its falling edge took
about 25 ps at ss, and the clock pin overshot VDD by 105 mV on every falling edge. A clock pin is
driven from the last buffer of a clock tree, which also drives the rest of its branch, so 100 fF
of branch load now sits beside the pin.

The first try put an sg13g2_buf_4 into that load. Its edge was slow enough, but it reached the
pin 0.26 ns after the bench edge at ss, while the inputs, launched 0.1 ns after the same edge
through an sg13g2_buf_1, arrived after 0.23 ns. The macro's input latches then took the next
cycle's inputs: in the sequence bench at ss the read of address 31 became a write of address 0,
so the first reads failed, a wordline rose where none should (1132 mV on WL0) and 8 cells of
row 0 were overwritten (run `sequence --corner ss`). In a scratch deck with 130 fF on the pin the
buf_8 is 0.16 ns late at ss and 0.085 ns at ff, against 0.23 and 0.17 ns for the inputs, and it
falls in 90 and 46 ps. With it the access bench at ss reads 31 and 27 mV of overshoot on CLK at
-20 and 85 C.

## Shutdown over its target

With the clamp cut, the first sleep bench at ff drew 0.358 uA in shutdown against the
architecture's 0.35 uA: the always-on share 0.250, the off VPERI switch 0.086 and the cell feed
0.022 uA (run `signoff sim signoff/devnap.toml sleep --corner ff --samples 0`). The VPERI switch's
two PMOS were 0.15 um long. At 0.18 um a scratch deck of the header alone gave 49 against 86 nA of
off-current at ff, and 5.7 against 5.1 ns from HDR_EN to VPERI at 80% of VDD at ss, inside the 8 ns
CLK high time of the two-cycle wake. With them the same run gave 0.321 uA in shutdown, 0.701 uA
asleep on the clamp, and 1.69 mA of peak VDD current in the wake from shutdown (1.87 mA before).

## VCELL above VDD in the wake

In the first wake VCELL rose 36 to 39 mV above VDD at tt, ss and ff, when the 32 bitlines
precharged from 0 V. The extracted array puts 85.8 fF of VCELL's 213 fF of wiring against the
bitlines, since the VCELL tracks and the bitlines run side by side on Metal2 in the half-cell.
A scratch deck of the extracted header and array at tt, with every bitline charged through 2 kOhm
from the header's VPERI, gave 9.7 mV of overshoot, and 1.9 mV with the same capacitors taken to
VSS instead of the bitlines, so the coupling carries most of it. The deck is milder than the
macro because its bitlines rise with VPERI rather than after it. We leave it unfixed: the level
stays within 40 mV of VDD for a few nanoseconds, a selected wordline, whose last stage sits
on VCELL, only drives its access devices harder by as much, and unselected wordlines stay at
VSS. The sequence bench prints the peak
levels of VCELL and the wordlines over VDD at every corner (vcell_over_mv and wl_over_mv).

## Rail test at 50 mV that kept every bit

The rail-test bench's second hold was first 5 us at 50 mV, as long as a screen level. At tt
and ss every cell came back with its bit: the high storage node floats above the rail once the
pull-up turns off, and the weakest cell still held 85 mV (tt) and 244 mV (ss) against its low
node at the end of the hold. At ff all 256 cells lost their bits. In a 320 us hold at 50 mV the
two nodes of a cell met after about 200 us at tt, while at ss the high node still held 145 mV
(runs build/h_rail/exp). The hold at 50 mV now lasts 300 us, and then 256 cells at tt, 11 at ss
and 256 at ff lose the checkerboard (run `railtest --corner tt,ss,ff`). The rise back from 50 mV
stopped with 'timestep too small' as the rail passed the floating nodes: with a 1 us rise at
tt, and with the 300 us hold at ngspice's default reltol at tt or ss, with TMAX 0.1 or 0.5 us.
A 5 us rise at reltol 2.5e-4 and TMAX 0.5 us runs to its end at all three corners.

## A screen level that is not a retention voltage

The screen holds each level for 5 us, as a tester would, so it measures whether a cell keeps
its bit through a short hold, not the static retention voltage of the drv bench, which holds
each step for its full period. With eight seeds at each corner, every run at tt and sf kept
both patterns down to 0.1 V, the lowest level screened, where the drv bench finds 0.12 to
0.15 V, because the floating storage nodes keep the bit for much longer than 5 us at those
temperatures (`make screen`, runs build/h_rail/screen and build/h_rail/drv). Every run at ss
stopped with 'timestep too small' on a rise from a level between 0.125 and 0.2 V, as the rail
passed the floating nodes, so the ss column gave no level. Mismatch samples of the rail-test
bench stopped in the same place at tt and ss, so the CI bench runs without mismatch.

The stops had the drv bench's cause: a floating storage node at -20 C is held by femtoamperes
and carries about 0.1 fC, below ngspice's default ABSTOL and CHGTOL. With the drv bench's
ABSTOL of 1e-15 A and CHGTOL of 1e-18 C in the screen deck, all 80 runs of `make screen`
finished (build/runs/screen_tol). Every ss seed kept both patterns down to 0.1 V. tt, ff, sf and
fs gave the levels of the earlier runs (0.1, 0.15 to 0.175, 0.1 and 0.25 to 0.275 V), at 193 CPU
minutes against about 150.

## The model's modes

The model first set its shutdown flag on the edges of CUT and TEST. The two move in separate
delta cycles when TEST_EN changes, so every rail test looked like a shutdown and lost its data
at the wake. The flag is now taken from the settled mode bits at each rail step. The clamp's
exponential fit gave amperes, and then NaN, on a wake from VSS, far outside the range it was
fitted on, so the clamp current is now bounded at 10 uA, an estimate that acts only in the first
nanoseconds of such a wake. The drv deck's lowest step is 0.12 V, so at a corner where every
cell keeps its bit down to that step the model's retention voltage is that bound, not a
measurement.

## A wake that starts on a full rail

The whole-macro wake after a screen first took its figures through `rails.py sequence`, whose
recovery figure needs VCELL to rise through 95% of VDD after HDR_EN. After a screen the port has
already returned VCELL to VDD before SLEEP falls, so that crossing never comes and the script
refused the run. The screen-wake deck now counts the storage nodes itself, with the half-rail
rule of the rail-test bench, and takes its read figures from `readback.py sequence`.

## The second wake stopped at the default tolerance

In the CI run of commit c6dbbd9 the sequence bench at tt, sample 2, stopped with 'timestep
too small' at 2005.81 us, the first edge of the second wake after its 2 ms sleep, on the inner
node of the host's clock buffer (sg13g2_buf_8 into its 100 fF branch). That is the stop that the
sleep bench's wake from shutdown met at ngspice's default reltol. In the same run ff sample 2
let the sleeping rails drift 10.20 mV off the operating point by the second retention window,
over the 10 mV of retention_window_settled and sleep_rails_settled, as the ss runs had at 5e-4
before. At ss and sf, at reltol 2.5e-4, every figure held. The bench now runs at 2.5e-4 at every
corner, which costs about 1.4 times the default at tt, ff and fs.

## A settled rail that missed its settled row

With the clamp lengthened, the sequence bench at ff sample 2 gives 10.20 mV on
retention_window_settled and sleep_rails_settled, against 10 mV, at reltol 1e-3 and 2.5e-4
alike. VCELL is flat at 0.44688 V from 50 us into the second sleep to its end at 2 ms, so it has
settled, but 10.2 mV below the operating point of 0.45708 V, with which the rows compare it. The
operating point holds the checkerboard and the second sleep the inverse, and under that sample's
mismatch the two patterns leak differently, which moves a clamp that now runs above threshold at
the hot corner. The rows needed the inverse pattern's own settled level as their reference.

An operating point of the same deck with the other node of each cell held at 0 V gives it: run by
ngspice on the deck that signoff wrote for ff sample 2 in the CI run of commit c6dbbd9, with the
same seed line, it put VCELL at
0.446895 V, 0.015 mV from the level of the second sleep, and the same deck with the held nodes
unchanged gave the first run's operating point, 0.45708392 V, to all ten digits, so the
mismatch is the same in both. The sequence bench now takes the inverse from such an operating
point (the next note), so each of its sleeps is compared with the operating point of the
pattern that it holds.

## A second circuit in the same ngspice process

Our first way to the inverse's operating point stayed inside the sequence deck: `listing r`
wrote the expanded deck, the .ic lines were swapped, and `source` loaded it as a second circuit.
The expanded listing lost the deck's `.temp` line, so the second circuit ran at 27 C, and the
d_cosim model lost the quotes of its arguments, so the co-simulated sequencer came up with no
inputs or outputs ('mismatched XSPICE/co-simulator input counts: 7/0'). The sed that swapped the
.ic lines also failed, because ngspice's `shell` took the parentheses of its pattern apart. The
inverse run is therefore a separate ngspice process on a copy of the deck as signoff wrote it,
with the held nodes swapped by a script (benches/inverse_run.py), which keeps the seed line,
the temperature and the co-simulator's arguments as they are.

## The sequence bench over the CPU budget

With every sequence run at reltol 2.5e-4, the ten runs would take about 240 CPU minutes and CI
about 485, against 400. At that tolerance 9,400 of a run's 12,260 time points (ff sample 1,
build/runs/seq_fix) fell in the 32 writes of the inverse, and running them at the default
tolerance failed (the note on tolerances changed in the middle of a run). The writes are gone.
The deck runs the checkerboard from its operating point through both sleeps and wakes, and its
post runs the same deck again with the other storage node of each cell held at 0 V, so that the
inverse starts from its own operating point and goes through the same sleeps and wakes. The same
seed line gives the same mismatch (the note above). A switch parameter swaps the words of each
pair of first reads in that run, so that each wake still reads a 0xFF word first, and the bench's
figures are the worse of the two runs. Each sleep now starts from the operating point of the
pattern that it holds, or enters sleep from an awake macro that holds it, so the settled rows
compare like with like. Their gaps are now hundredths of a millivolt, which signoff first took for
a figure missing its unit prefix and left unmeasured, so the bench lists them in as_printed.
The writes of every cell at every corner stay in the march. In the CI
run of commit 4a1777a the ten samples took 9.5 to 12.7 CPU minutes each for both runs, 109
minutes in all, with every sequence row met and the settled gaps at most 0.10 mV (sf sample 1);
the first `signoff sim` of the new bench at the five corners (build/runs/seq_inverse_run) gave
the same figures.

## The settle runs refused a two-cycle wake

`make settle` first failed at SETTLE = 0 at both corners: readback.py required a wake with SETTLE
above 0 before it printed any wake figure, and a settle run holds a single wake. readback.py now
prints the SETTLE = 0 figures under their own names (fast_wake_ns) whenever such a wake is
present, and wake_ns only where a wake with SETTLE above 0 is, and benches/settle.py reads the
names that belong to its setting. A run with no wake at all still fails.

## Figures read wider than their runs

Three statements in the README, the datasheet and the pending list claimed more than the runs
behind them. The cause was the same each time: a figure written without the condition it was
taken at, or a caption left from an earlier run.

- The setup table named no CLK edge. A review run, not one of the project's benches, drove CLK
  from the same sg13g2_buf_8 with 50 fF beside the pin at ss and 1.08 V, on the extracted array
  and header: with every input settling about 0.02 ns before CLK at the pins, the macro took in
  the previous access's address and data (44 bits wrong in six reads at -20 C, 26 at 85 C); with
  about 0.07 ns every access was right, and with 100 fF 0.013 ns passed. The table now names the
  driver and the load beside the pin, and says that a sharper edge needs more setup.
- The drv bench holds its bitlines at VDD, while sleep pulls them to VSS. A review's static
  butterfly of a 256-cell draw at fs needed 0.225 V with the bitlines at VDD and 0.25 V at 0 V,
  and the project's screen of the whole array at the sleep bias gives 0.250 to 0.275 V at fs (run
  build/runs/screen_tol). The clamp's margin of at least 0.15 V holds against the drv bench
  alone; against the screen, the sleeping rail at fs is 0.11 to 0.12 V above the worst cell. The
  drv rows, the clamp-level table and the clamp sentence now name the bias, and the pending list
  no longer says that the bias barely moves the figures.
- The retention plot's caption still described the run before the drv bench's tolerances, in
  which samples stopped at ss and sf, while the plot came from the run after them
  (build/h_drv/final_corners). The caption now follows that run. 0.12 V at ss and sf is written
  as the lowest step held through the 200 us hold, not as a bound: review butterflies of a
  256-cell draw at the sleep bias lose cells from 0.125 V at ss and from 0.15 V at sf.

The review runs' decks and folders are not kept in the project, and the netlist of the
butterflies was not recorded.

## CI over its budget on a slower host

The CI run of commit 60d6c8f, with the circuits of the run of 4a1777a, passed but took 93.6
minutes and 623.1 CPU minutes against 60 and 400. Its host ran every bench 1.7 to 2.1 times as
long a run (README, Set-up), and a drv run at fs took 17.5 s alone and 23 s with eight at once
against about 14 s before. Nothing in the project changed the cost; no bench has been cut yet,
and ci_budget in the pending list holds the overrun.
