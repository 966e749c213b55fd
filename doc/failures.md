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
asleep by reset, with the cells set by .nodeset. That operating point converges, and the
sequence and sleep benches take the settled rail levels from it.

## Time step too small at a loose tolerance

reltol = 2e-3 with trtol = 10 stopped with 'timestep too small' on the clock net within the
first cycle. The benches keep ngspice's default truncation tolerance.

## Reset ramp into a kit buffer

A reset source that rose over 2 ns from time 0 stopped the run near 1 ns with 'timestep too
small'. The reset source now has 0.1 ns edges.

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
