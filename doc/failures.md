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

## Whole-macro runs that stop at some corners

At the macro benches' reltol of 2e-3, ngspice stops with 'timestep too small' in the march at
ss (12.6 ns, in the wake), fs (212.6 ns), ff (571.6 ns) and sf (1251.4 ns), and in the access
bench at ss and -20 C (12.6 ns). The march at sf had gone through before the host supply was
held at VDD from the start, so a small change to the bench moves the stops. The step is cut to 2.5e-21 s, so the Newton iteration fails at any step and
the node that ngspice names (the host clock buffer) is only the first in its list. Tighter
tolerances move the stop rather than remove it, and reltol 1e-3 costs about 1.5 times the CPU,
which the sequence bench cannot afford in CI. The cause is not found yet, and the corners stay
open in the pending list.

## Sleeps too long for CI

A 2 ms sleep, long enough for VCELL, VPERI and the bitlines to settle at the cold corners,
cost about half an hour of CPU a sleep in the sequence bench: the floating periphery keeps the
steps far below TMAX. The sequence bench now sleeps 100 us, and the settled-rail rows stay open
at the cold corners.

## The sequence bench does not fit CI

A first CI run of every row took the ten sequence runs side by side with everything else.
After 65 minutes of CPU none of the runs at tt, ss or ff had finished, so ten runs on eight
cores would have needed well over the two hours that CI has. The sequence bench now has a
configuration of its own outside CI (benches/sequence.toml), its rows are open, and the
cost of a cycle of the whole macro is the first thing to bring down.
