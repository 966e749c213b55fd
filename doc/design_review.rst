Design review
=============

The plan of devnap was reviewed by reading, before any circuit design, for ordinary
operation, for limits, errors and mode changes, and for its budgets. A second reading
of the plan added the cases marked S1 to S6, and a reading of the plan as revised after
the first circuit added R6 to R12, and a reading of the plan as revised for the modes and
the drawn macro added R13 to R17. Each finding is kept here with its
severity, the fix in the design and the bench or row that covers it. "Blocks" means
that a binding row or CI would fail, and "margin" that a figure could pass while the
macro misses it. A cover that names a part not built yet is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A write wordline that ends at the falling edge overlaps the input latches
       opening, so a new ADDR[0] or row address reaches a live wordline.
     - blocks
     - Self-timed wordline pulse from the rising edge, ending well before the
       falling edge. Precharge starts at the end of the pulse. Every bench drives
       the inputs through kit buffers from sources that move 0.1 ns after each
       rising edge, the fast-corner clock-to-output delay of a kit flip-flop.
     - march bench at every corner (``function``), with ``wordline_glitch``
       holding an unselected wordline at 100 mV or less.
   * - R2
     - Reads that leave DOUT unchanged look correct, and a DOUT already at the
       expected level after wake gives the wake time nothing to time.
     - blocks
     - Reads in the order 0, 1, 3, 2, 4, 5, 7, 6 and so on, DOUT held low from
       sleep entry, first reads a 0xFF word and then a 0x00 word, and a bit with
       no edge where the data changed counted as an error.
     - The read-back check of the march and sequence benches (tested in
       ``tests/test_readback.py``). The planted fault that suppresses sense
       enable on even addresses (``tests/faults/sense_enable_odd_only.patch``)
       gives 32 read errors in the access bench at ss, but the read-back check
       then prints no access time or split, so the rows give no figure, which is
       no catch. It is listed open and has no [[fault]] entry.
   * - R3
     - A reduced array view draws 12% of the array leakage, so the clamp settles
       higher and slower.
     - margin
     - The sequence bench keeps all 256 cells. Only the access bench may use the
       reduced view, once the array is drawn.
     - sequence bench prints ``vcell_sleep_v`` at every corner from the full
       array.
   * - R4
     - The d_cosim sequencer draws no current and has ideal timing.
     - margin
     - March, sleep, power and access benches simulate the sequencer as kit
       cells. In the sequence bench each bridge has the flip-flop clock-to-output
       delay and drives a kit buffer.
     - sleep bench prints the always-on share from its own sources, and the
       sequence bench prints ``first_read_cycles`` (the first read at
       E1 + N_s + 1).
   * - R5
     - The model agreement row cannot fail, since wake is mostly clock edges.
     - margin
     - The sequence bench prints ``recovery_ns`` and ``vcell_sleep_v`` for the
       model rows.
     - ``model_recovery`` and ``model_clamp`` beside ``model_agreement`` in the
       model bench at tt. The model holds each segment as its drawn width
       times one measured unit conductance, so the planted fault that opens
       segment 1 (``tests/faults/header_segment_open.patch``) fails
       ``model_recovery`` while the wake row stays met. Segment 2 opened the
       same way stays within the row and is listed open.
   * - L1
     - Sampled rows ran at the typical corner alone.
     - blocks
     - Every sampled row lists all five corners.
     - ``signoff run`` report, sampled rows at tt, ss, ff, sf and fs.
   * - L2
     - Retention could pass on a rail that has not fallen.
     - margin
     - Each sleep bench starts from the operating point of the sleeping macro,
       and the retention window starts only once the rails are within 10 mV of
       it (S2).
     - ``retention_window_settled`` at every corner. The cut-sleep fault on that
       row would rerun ten sequence runs and is not built. The same cut on the
       sleep bench (``tests/faults/sleep_cut_to_20us.patch``) leaves its gap at
       0 mV at ff, where the rails settle within 2.4 us, and is listed open.
   * - L3
     - Sleep current taken before the rail settles reads low.
     - margin
     - The sleep bench takes the current after a long sleep and prints the gap
       and C dV/dt beside it.
     - ``sleep_current_settled`` at the fast corner.
   * - L4
     - Matched amplifiers resolve any split, so a late or weak split passes.
     - margin
     - Two mismatch samples on the wake rows, a sense-amplifier offset bench
       through the column mux, and the smallest first-read split held at 100 mV.
     - ``sense_offset_sigma`` (30 samples, every corner), ``first_read_split``
       and ``access_split``, and ``sense_margin`` for the 0.5 ns of the read
       budget. Sense enable one delay cell early
       (``tests/faults/sense_enable_early_tap.patch``) leaves ``access_split`` at
       185 and 249 mV at ss, -20 and 85 C, but fails ``sense_margin``.
   * - B1
     - An unswitched periphery alone leaks 1.5 to 2 uA at the fast corner.
     - blocks
     - The periphery sits on VPERI, switched off in sleep. ISO holds wordlines
       and DOUT low from the always-on supply. The sequencer has four
       flip-flops.
     - sleep bench prints ``array_ua``, ``vperi_ua`` and ``always_on_ua`` at the
       fast corner.
   * - B2
     - The clamp level was placed at the wrong corner.
     - margin
     - The clamp is sized for fs and 85 C, the corner with the lowest rail and
       the highest retention voltage.
     - sequence bench prints the settled rail at every corner, drv bench runs 16
       samples at fs.
   * - B3
     - A 1.4 ms sleep at the default time step would take about 3 x 10^7 points.
     - blocks
     - Explicit TMAX in every deck and a clock that stops in sleep.
     - sequence bench prints ``sleep_points`` at every corner, the slow corner
       included.
   * - B4
     - The CI time was low by about four times.
     - blocks
     - March writes and reads the checkerboard only, one sequence bench gives
       wake and retention, and every bench records its CPU time.
     - Bench table in the README and the timed CI run (R6).
   * - S1
     - The checkerboard depends only on ADDR[1] xor ADDR[0], so a miswired
       predecoder or crossed data bits pass every read.
     - blocks
     - The power bench first writes {~ADDR[2:0], ADDR[4:0]} to every word,
       then reads back the inverse words, which tell every DOUT bit apart.
     - ``address_alias`` (every cell's storage nodes after those writes) and
       ``data_bit_order`` (the ten reads) at the typical corner.
   * - S2
     - The retention window ended when the rail settled instead of starting
       there.
     - margin
     - The 5 us window starts after the settled check and SLEEP is released
       after it.
     - ``retention_window_settled`` takes the gap at the start of the window.
   * - S3
     - SLEEP was released before VPERI and the bitlines had collapsed.
     - margin
     - The gap to the sleeping operating point is taken on VPERI and on every
       bitline as well as on VCELL.
     - ``sleep_rails_settled`` on the largest of the three gaps, with VPERI and
       the bitlines pulled to 0 V in sleep (R10).
   * - S4
     - The output latch on VPERI powers up in either state, so DOUT can rise
       when ISO falls, with no read made.
     - margin
     - ISO clears the output latch to 0 with a pull-down, and DOUT is a NOR of
       the latch and ISO on VDD.
     - sequence bench, first read 0xFF needs a rising edge on every bit.
   * - S5
     - No bench checks the sense-amplifier offset against the 100 mV split.
     - margin
     - As L4.
     - ``sense_offset_sigma`` and ``first_read_split``.
   * - S6
     - The wake figure was never assigned to the extracted netlists.
     - margin
     - The array and header are drawn, and every macro bench simulates their
       extracted netlists (C only), so wake, first-read errors and retention
       come from the extracted full array.
     - ``signoff/devnap_array.toml`` and ``signoff/devnap_header.toml`` (DRC,
       LVS, extraction), and the layout keys in ``signoff/devnap.toml``.
   * - R6
     - The CPU budget did not close: five marches and ten sequence runs alone
       were over the plan's table.
     - blocks
     - The sequence starts from the sleeping operating point holding the
       checkerboard, and a second run of the same deck and sample starts from
       the one holding the inverse, so neither writes (13 clock edges each; the 32
       writes of the inverse took three quarters of a run's time points).
       Inputs come through kit buffers, and the co-simulated sequencer from
       digital sources.
     - The README's bench table with each bench's measured CPU time, and the
       summed CPU time of the CI run. A 2-core machine cannot run CI within its
       limit, which the README states.
   * - R7
     - DOUT could show the output latch's power-up state after a sleep with VPERI
       at 0 V.
     - blocks
     - ISO clears the latch, and DOUT is a NOR of the latch and ISO on VDD.
     - ``wake_read`` at every corner and sample, where the first 0xFF read must
       raise every bit.
   * - R8
     - The always-on share looked over its line from Liberty leakage.
     - margin
     - None needed; the sleep bench measures it.
     - ``always_on_ua`` of the sleep bench at the fast corner.
   * - R9
     - The rule for simulator options could not admit one where it is needed.
     - blocks
     - An option is compared with a run of the same bench at the same corner
       that converges with a tighter reltol or a smaller TMAX, within 1% or
       1 mV for the gaps.
     - The notes on design failures give each comparison (rshunt, KLU, gear,
       xtrtol). gear and xtrtol each move a printed figure by more than 1% and
       are listed open in signoff/pending.
   * - R10
     - With VPERI and the bitlines floating, the sleeping state was never
       reached.
     - blocks
     - Always-on NMOS devices pull VPERI and every bitline to VSS in sleep,
       released on a wake before the first header segment and the VPERI switch.
     - ``sleep_rails_settled`` at every corner and sample, and
       ``pull_down_release`` (the pull-down enable falls before VPERI rises).
   * - R11
     - The co-simulated sequencer tripled the sequence's cost.
     - blocks
     - A digital source drives the sequencer, and PWL sources drawn from the
       same event times drive the macro pins (DAC bridges on those pins stopped
       the run at a falling clock edge). XSPICE's cut of trtol to 1 is set back
       to 7.
     - The sequence bench's CPU time a run in the README.
   * - R12
     - The sense amplifier's kickback reaches the open bitline and could pull a
       selected cell's high node down.
     - margin
     - Watch the selected cells through every read of the march.
     - ``read_dip`` at every corner, the largest fall of a selected cell's high
       storage node, at most a quarter of VDD.
   * - R13
     - The new runs did not fit the CI budget: a rail test of the whole macro
       is about 100 cycles, and the drawn blocks add checks and extraction.
     - blocks
     - The rail test runs on the header and the extracted array with the
       bitlines held at VSS and the clock stopped, from the sleeping operating
       point. The screen over levels, corners and seeds is ``make screen``,
       outside CI. The sleep samples start from the sleeping operating point.
     - The README's bench table, with each bench's CPU time from the CI run,
       and the CI run's wall and summed CPU time. The rail-test rows
       (``rail_test_hold``, ``rail_test_tracking``, ``rail_test_floor_level``
       and ``rail_test_floor``) run on the railtest bench at tt, ss and ff.
   * - R14
     - The flow's timing-driven placement removes the control block's delay
       cells, which Liberty calls buffers, so sense enable fires early.
     - blocks
     - The pulse and sense-enable cells are marked dont-touch before floorplan,
       and the flow script fails if their number or types change.
     - Not built yet: the control block is still a schematic of kit cells and
       goes through the flow with the drawn macro. Listed in signoff/pending
       as ``control_flow_dont_touch``.
   * - R15
     - The two-cycle wake's window is the clock's high time, not its low time,
       and a faster VPERI switch raises the inrush.
     - margin
     - The datasheet states a least CLK high time of 8 ns for SETTLE = 0. ISO
       falls only once VPERI holds the row drivers' first stage, and VCELL and
       VPERI are within 5% of VDD by E2. The peak wake current is held at 2 mA
       for a normal wake and a wake from shutdown.
     - The sequence bench's second wake runs at SETTLE = 0 with an 8 ns high
       time at every corner and sample (``fast_wake``, ``fast_wake_read``,
       ``fast_wake_iso_release``, ``fast_wake_rails``), ``row_driver_hold`` at
       every corner, ``wake_inrush`` on the sequence bench and
       ``shutdown_inrush`` on the shutdown wake bench, the sleep deck's run
       continued into the wake from shutdown.
   * - R16
     - The stock flow's core margin and power ring make the two flow blocks
       about 6,500 um2 and put VPERI where the chip's grid lands.
     - margin
     - A core margin near 1 um and Metal1 follow-pins only, joined by the
       macro's straps.
     - Not built yet: comes with the drawn macro and its area. Listed in
       signoff/pending as ``flow_core_margin``.
   * - R17
     - The sleep current loses its margin over mismatch, and six of eight
       samples stopped in the solver before the sleep began.
     - margin
     - The sleep bench starts from the sleeping operating point, so no active
       cycle comes before its windows. The clamp sits deeper at the fast
       corner, while it stays at least 100 mV above the worst retention voltage
       at every corner.
     - ``sleep_current_mismatch`` (worst of eight samples at ff), the clamp
       levels of the sequence bench against the drv bench's worst samples
       (bitlines at VDD) and the screen's worst level at fs (bitlines at VSS)
       in the README, and ``rail_test_hold`` at tt, ss and ff, which holds the
       array at the specification's retention voltage through the port.
