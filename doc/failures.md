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

At the macro benches' reltol of 2e-3, ngspice stopped with 'timestep too small' in the march at
ss (12.6 ns, in the wake), fs (212.6 ns), ff (571.6 ns) and sf (1251.4 ns), and in the access
bench at ss and -20 C (12.6 ns). After the bench drove its inputs through kit buffers the stops
moved (ss 12.65 ns, ff 171.6 ns, sf 92.35 ns) but stayed.

We wrote every node up to the stop (runs conv/d_raw, d_raw_ff and d_raw_sf) and read the last
accepted points:
- Each stop follows an accepted step of 0.14 to 0.41 ns taken straight across a fast switching
  event. At ss the event is the 40 um VPERI switch turning on while the periphery powers up, with
  its gate coupled 0.11 V above VDD. At ff and sf it is the write tap of the self-timed delay
  chain and the pulse-end mux (the write tap moves 0.96 V inside one step at sf).
- In every run a few isolated stack nodes of kit cells sit past a rail by gate coupling: the
  PMOS stack node of the pulse-end sg13g2_mux2_1 0.13 to 0.14 V above VDD at ff and sf, one of
  an input latch 0.19 V above it at sf, and an NMOS stack node of a sequencer flip-flop at
  -0.18 V at ss. These are physical, since only junction and subthreshold leakage hold them.
- The node that ngspice names (the host clock buffer's inner node) is only the first node in
  its numbering that had not converged.

One run each, at ss to 20 ns and at the same step bounds, tried what could be the cause:

| Change | Result |
| --- | --- |
| KLU in place of Sparse | stops at 12.65 ns |
| method = trap | stops at 12.78 ns |
| cshunt = 1e-18 | stops at 13.03 ns |
| the kit's induced gate noise off (swign = 0 in a copy of the model card) | stops at 12.65 ns |
| host clock buffer as a 50 Ohm resistor | passes |
| a run span of 13 ns, which caps the step at 0.26 ns | passes |
| reltol = 1e-3, ngspice's default | passes |

The induced-gate-noise node of PSP 103 was the strongest suspect, because its conductance jumps
from the channel's to 1e40 S in accumulation, and PMOS devices of the periphery sit in
accumulation while VPERI is down and their gates are high. It changed nothing. No device model
or option was found that makes the charge or current jump. What every stop shares is a long
step across a switching event, so the benches now run at ngspice's default reltol of 1e-3
instead of 2e-3, which shortens those steps. That is a tighter tolerance, not an option standing
in for one, and costs about 1.3 times the CPU (the kit-buffer inputs save about 15%).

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
devices"), which multiplies the time points. This, more than the bridges on the clock, is what
made the first co-simulated sequence bench 2.6 times as costly as the march. The sequence bench
sets xtrtol = 7 in its ngspice start-up file, the value that every other bench runs at.

## Digital source times rounded together

The first d_source file of the sequence bench wrote its times in seconds with six digits, so
two events 0.15 ns apart at 2 ms printed as the same time and d_source refused the file. Times
now carry twelve digits.

## Cell nodes of the extracted array

The extracted array is flat, so a cell's storage nodes are xcell_ROW_COLUMN_q and _qb, and an
.ic on the schematic's xcell_ROW_COLUMN.q is ignored with a warning. The first sleep run on the
drawn array started from a random array that way. The stimulus generator and the decks now use
the flat names.
