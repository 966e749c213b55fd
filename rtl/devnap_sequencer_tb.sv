// Self-checking bench of the wake, sleep and mode sequence against a half-cycle reference.
`timescale 1ns/1ps

// HDR_EN, ISO_N, CUT and TEST are inner nets of the macro, so the bench reads
// them through the sequencer's instance path. With the macro model as the
// device under test, compile with -DSEQUENCER=dut.<sequencer instance>.
`ifndef SEQUENCER
`define SEQUENCER dut
`endif

module devnap_sequencer_tb;

    localparam realtime PERIOD        = 20.0;  // 50 MHz
    localparam realtime CLOCK_TO_Q    = 0.1;   // sg13g2_dfrbpq_1, fast corner
    localparam realtime OUTPUT_WINDOW = 1.0;   // outputs move only this soon after their cause
    localparam int      RANDOM_CYCLES = 4000;
    localparam int      REPORTED      = 3;     // failures printed of each kind

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       SLEEP = 1'b1;
    logic [1:0] SETTLE = 2'd1;
    logic       SD = 1'b0;
    logic       TEST_EN = 1'b0;
    logic       READY;

    // DEVICE UNDER TEST
    // Only macro ports are driven, and only READY is read as a port.
    devnap_sequencer dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .SLEEP   (SLEEP),
        .SETTLE  (SETTLE),
        .SD      (SD),
        .TEST_EN (TEST_EN),
        .HDR_EN  (),
        .ISO_N   (),
        .READY   (READY),
        .CUT     (),
        .TEST    ()
    );

    wire hdr_en = `SEQUENCER.HDR_EN;
    wire iso_n  = `SEQUENCER.ISO_N;
    wire cut    = `SEQUENCER.CUT;
    wire test   = `SEQUENCER.TEST;

    always #(PERIOD / 2) CLK = ~CLK;

    // RESULTS
    typedef enum int {
        HDR_EN_WRONG, ISO_N_WRONG, READY_WRONG, CUT_WRONG, TEST_WRONG,
        EARLY_ACCESS, UNSTABLE, UNCOVERED
    } failure_t;

    int failures = 0;
    int checks = 0;
    int reported [UNCOVERED + 1];

    task automatic fail(input failure_t kind, input string what);
        failures++;
        if (reported[kind] < REPORTED)
            $display("FAIL %0t ps: %s (SETTLE %0d, SD %b, TEST_EN %b)", $time, what, SETTLE, SD, TEST_EN);
        reported[kind]++;
    endtask

    // REFERENCE
    // awake follows HDR_EN and shown follows ISO_N. shown rises at the rising
    // edge E1 + N_s, or with SETTLE = 0 at the falling edge after E1. leaving
    // marks the cycle between the edge that lowers READY and the one that turns
    // the header off.
    bit awake;
    bit shown;
    bit leaving;
    bit in_reset;
    int wake_edges;         // rising edges since the header turned on, E1 included
    int edge_index = 0;
    int first_access = -1;  // edge index of the first edge that may accept an access

    wire expect_hdr_en = awake;
    wire expect_iso_n  = shown;
    wire expect_ready  = shown && !leaving;
    wire expect_cut    = !awake && (SD || TEST_EN);
    wire expect_test   = !awake && TEST_EN;

    function automatic int access_offset(input int settle_value);
        return settle_value == 0 ? 1 : settle_value + 1;
    endfunction

    function automatic int mode();
        return {TEST_EN, SD};
    endfunction

    // COVERAGE
    // Bins are indexed by SETTLE or by mode ({TEST_EN, SD}) and taken from the
    // reference alone.
    localparam int ASLEEP_PHASE   = 0;     // 1 to 3: waking, settle edges seen
    localparam int ACTIVE_PHASE   = 4;
    localparam int ENTERING_PHASE = 5;

    bit covered_wake [4];
    bit covered_entry [4];
    bit covered_first_entry [4];          // SLEEP at the first edge that accepts an access
    bit covered_abort [4][1:3];           // settle edges seen when SLEEP returned
    bit covered_reset [4][0:5];
    bit covered_mode_sleep [4];           // header turned off with the mode set
    bit covered_mode_wake [4];            // header turned on with the mode set
    bit covered_mode_reset [4];           // reset while asleep with the mode set
    bit covered_awake_change [2][1:5];    // SD or TEST_EN changed while awake, by phase

    function automatic int reference_phase();
        if (!awake)
            return ASLEEP_PHASE;
        if (leaving)
            return ENTERING_PHASE;
        if (shown)
            return ACTIVE_PHASE;
        return wake_edges;
    endfunction

    task automatic go_to_sleep();
        awake = 1'b0;
        shown = 1'b0;
        leaving = 1'b0;
        wake_edges = 0;
        first_access = -1;
    endtask

    // RISING EDGE
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            if (!in_reset) begin
                covered_reset[SETTLE][reference_phase()] = 1'b1;
                if (!awake)
                    covered_mode_reset[mode()] = 1'b1;
            end
            in_reset = 1'b1;
            go_to_sleep();
        end else begin
            in_reset = 1'b0;
            edge_index++;

            // Access acceptance
            if (READY === 1'b1) begin
                checks++;
                if (first_access < 0 || edge_index < first_access)
                    fail(EARLY_ACCESS, $sformatf("access accepted at edge %0d, first allowed %0d",
                                                 edge_index, first_access));
            end

            // Reference step
            if (leaving) begin
                covered_mode_sleep[mode()] = 1'b1;
                go_to_sleep();
            end else if (!awake) begin
                if (!SLEEP) begin
                    covered_mode_wake[mode()] = 1'b1;
                    awake = 1'b1;
                    wake_edges = 1;
                    first_access = edge_index + access_offset(SETTLE);
                end
            end else if (!shown) begin
                if (SLEEP) begin
                    covered_abort[SETTLE][wake_edges] = 1'b1;
                    go_to_sleep();
                end else begin
                    wake_edges++;
                    if (wake_edges > SETTLE) begin
                        shown = 1'b1;
                        covered_wake[SETTLE] = 1'b1;
                    end
                end
            end else if (SLEEP) begin
                leaving = 1'b1;
                covered_entry[SETTLE] = 1'b1;
                if (edge_index == first_access)
                    covered_first_entry[SETTLE] = 1'b1;
            end
        end
    end

    // FALLING EDGE
    always @(negedge CLK) begin
        if (RST_N && awake && !shown && SETTLE == 0) begin
            shown = 1'b1;
            covered_wake[0] = 1'b1;
        end
    end

    // COMPARISON
    // Each edge is followed by a comparison once the outputs have moved and
    // another just before the next edge.
    task automatic compare();
        checks += 5;
        if (hdr_en !== expect_hdr_en)
            fail(HDR_EN_WRONG, $sformatf("HDR_EN %b, expected %b", hdr_en, expect_hdr_en));
        if (iso_n !== expect_iso_n)
            fail(ISO_N_WRONG, $sformatf("ISO_N %b, expected %b", iso_n, expect_iso_n));
        if (READY !== expect_ready)
            fail(READY_WRONG, $sformatf("READY %b, expected %b", READY, expect_ready));
        if (cut !== expect_cut)
            fail(CUT_WRONG, $sformatf("CUT %b, expected %b", cut, expect_cut));
        if (test !== expect_test)
            fail(TEST_WRONG, $sformatf("TEST %b, expected %b", test, expect_test));
    endtask

    always @(CLK) begin
        #(OUTPUT_WINDOW) compare();
        #(PERIOD / 2 - 2 * OUTPUT_WINDOW) compare();
    end

    // OUTPUT STABILITY
    // HDR_EN may move just after a rising edge, ISO_N and READY just after
    // either edge, CUT and TEST just after a rising edge or a change of SD or
    // TEST_EN, and every output just after reset is asserted.
    realtime last_rise = -PERIOD;
    realtime last_fall = -PERIOD;
    realtime last_reset = -PERIOD;
    realtime last_mode = -PERIOD;
    bit      watching = 1'b0;

    always @(posedge CLK)
        last_rise = $realtime;

    always @(negedge CLK)
        last_fall = $realtime;

    always @(negedge RST_N)
        last_reset = $realtime;

    always @(SD or TEST_EN)
        last_mode = $realtime;

    function automatic bit recent(input realtime since);
        return $realtime - since <= OUTPUT_WINDOW;
    endfunction

    task automatic moved(input string name, input bit allowed);
        if (watching) begin
            checks++;
            if (!allowed)
                fail(UNSTABLE, $sformatf("%s moved outside its window", name));
        end
    endtask

    always @(hdr_en)
        moved("HDR_EN", recent(last_rise) || recent(last_reset));

    always @(iso_n)
        moved("ISO_N", recent(last_rise) || recent(last_fall) || recent(last_reset));

    always @(READY)
        moved("READY", recent(last_rise) || recent(last_fall) || recent(last_reset));

    // CUT and TEST follow SD and TEST_EN in the same time step, so the check
    // waits for the time of the mode change to be recorded.
    always @(cut or test)
        #0 moved("CUT or TEST", recent(last_rise) || recent(last_mode) || recent(last_reset));

    // Mode changes while awake, for coverage
    logic previous_sd = 1'b0;
    logic previous_test_en = 1'b0;

    always @(SD or TEST_EN) begin
        if (RST_N && awake) begin
            if (SD !== previous_sd)
                covered_awake_change[0][reference_phase()] = 1'b1;
            if (TEST_EN !== previous_test_en)
                covered_awake_change[1][reference_phase()] = 1'b1;
        end
        previous_sd = SD;
        previous_test_en = TEST_EN;
    end

    // STIMULUS
    // Each call drives the value that the following edge samples, changed one
    // clock-to-Q delay after an edge as a host flip-flop would.
    task automatic drive(input logic sleep_value, input int edges = 1);
        repeat (edges) begin
            @(posedge CLK);
            #(CLOCK_TO_Q) SLEEP = sleep_value;
        end
    endtask

    task automatic set_mode(input int value);
        {TEST_EN, SD} = value[1:0];
    endtask

    // Reset is asserted a quarter cycle after an edge, or three quarters with
    // late set, and held over two edges. SETTLE changes after the first of
    // them and RST_N rises after the second, each as a host flip-flop would
    // drive it.
    task automatic reset_pulse(input logic [1:0] settle_value, input bit late = 1'b0);
        @(posedge CLK);
        #(late ? 3 * PERIOD / 4 : PERIOD / 4) RST_N = 1'b0;
        @(posedge CLK);
        #(CLOCK_TO_Q) SETTLE = settle_value;
        @(posedge CLK);
        #(CLOCK_TO_Q) RST_N = 1'b1;
    endtask

    task automatic wake_fully();
        drive(1'b0, SETTLE + 3);
    endtask

    task automatic sleep_fully();
        drive(1'b1, 4);
    endtask

    // DIRECTED SEQUENCES
    task automatic directed(input logic [1:0] settle_value);
        int waking_phases;
        waking_phases = settle_value == 0 ? 1 : settle_value;

        reset_pulse(settle_value);
        sleep_fully();

        // Wake and sleep entry
        wake_fully();
        sleep_fully();

        // A one-cycle SLEEP pulse still completes the entry
        wake_fully();
        drive(1'b1);
        drive(1'b0, 2);
        wake_fully();
        sleep_fully();

        // SLEEP at the first edge that accepts an access
        drive(1'b0, access_offset(settle_value));
        drive(1'b1, 3);

        // SLEEP returning at each settle edge
        for (int cycle = 1; cycle <= settle_value; cycle++) begin
            drive(1'b0, cycle);
            drive(1'b1, 2);
            wake_fully();
            sleep_fully();
        end

        // Reset in each phase, early and late in the cycle
        for (int late = 0; late < 2; late++) begin
            reset_pulse(settle_value, late);
            sleep_fully();
            for (int cycle = 1; cycle <= waking_phases; cycle++) begin
                drive(1'b0, cycle);
                reset_pulse(settle_value, late);
                drive(1'b1, 2);
                wake_fully();
                sleep_fully();
            end
            wake_fully();
            reset_pulse(settle_value, late);
            drive(1'b1, 2);
            wake_fully();
            drive(1'b1);
            reset_pulse(settle_value, late);
            drive(1'b1, 2);
            wake_fully();
            sleep_fully();
        end
    endtask

    // Each mode is set while asleep, as in use, and then changed in every other
    // phase, where it must not reach the header.
    task automatic modes(input logic [1:0] settle_value);
        for (int value = 0; value < 4; value++) begin
            reset_pulse(settle_value);
            sleep_fully();
            set_mode(value);
            drive(1'b1, 2);

            // Reset while asleep in this mode
            reset_pulse(settle_value);
            drive(1'b1, 2);

            // Changes while waking and while active
            drive(1'b0);
            set_mode(value ^ 1);
            drive(1'b0);
            set_mode(value ^ 2);
            drive(1'b0, settle_value + 1);
            set_mode(value ^ 3);
            drive(1'b0, 2);
            set_mode(value);
            drive(1'b0);

            // Changes while entering, then the mode at the second edge
            drive(1'b1);
            set_mode(value ^ 3);
            drive(1'b1);
            set_mode(value);
            drive(1'b1, 3);

            // Changes while asleep
            set_mode(value ^ 1);
            drive(1'b1);
            set_mode(value ^ 2);
            drive(1'b1);
            set_mode(value);
            drive(1'b1);

            // Wake from the mode and back to retention
            wake_fully();
            set_mode(0);
            sleep_fully();
        end
    endtask

    // RANDOM SEQUENCE
    // SLEEP holds each level for one to eight edges, and a reset with a new
    // SETTLE comes about once in 200 edges. SD and TEST_EN change at random
    // times, independent of the clock. The seeds are module variables because
    // vvp crashes when $random updates an automatic one.
    int seed = 32'h5eed_0001;
    int mode_seed = 32'h5eed_0002;
    bit random_modes = 1'b0;

    task automatic random_sequence(input int cycles);
        int   length;
        logic level = 1'b1;
        int   done = 0;
        while (done < cycles) begin
            if ($unsigned($random(seed)) % 200 == 0) begin
                reset_pulse($unsigned($random(seed)) % 4, $unsigned($random(seed)) % 2);
                done += 3;
            end
            level = ~level;
            length = 1 + $unsigned($random(seed)) % 8;
            drive(level, length);
            done += length;
        end
    endtask

    always begin
        wait (random_modes);
        #(0.1 * (1 + $unsigned($random(mode_seed)) % 600));
        if (random_modes)
            set_mode($unsigned($random(mode_seed)) % 4);
    end

    // RUN
    initial begin
        #(PERIOD / 4) RST_N = 1'b0;
        #(OUTPUT_WINDOW) watching = 1'b1;

        for (int settle_value = 0; settle_value < 4; settle_value++)
            directed(settle_value);
        modes(2'd0);
        modes(2'd2);

        random_modes = 1'b1;
        random_sequence(RANDOM_CYCLES);
        random_modes = 1'b0;
        set_mode(0);
        drive(1'b1, 4);

        // Coverage
        for (int settle_value = 0; settle_value < 4; settle_value++) begin
            checks += 3;
            if (!covered_wake[settle_value])
                fail(UNCOVERED, $sformatf("no complete wake with SETTLE %0d", settle_value));
            if (!covered_entry[settle_value])
                fail(UNCOVERED, $sformatf("no sleep entry with SETTLE %0d", settle_value));
            if (!covered_first_entry[settle_value])
                fail(UNCOVERED, $sformatf("no SLEEP at the first access edge with SETTLE %0d", settle_value));
            for (int cycle = 1; cycle <= settle_value; cycle++) begin
                checks++;
                if (!covered_abort[settle_value][cycle])
                    fail(UNCOVERED, $sformatf("SLEEP never returned after %0d settle edges with SETTLE %0d",
                                              cycle, settle_value));
            end
            for (int phase = ASLEEP_PHASE; phase <= ENTERING_PHASE; phase++) begin
                if (phase > (settle_value == 0 ? 1 : settle_value) && phase < ACTIVE_PHASE)
                    continue;
                checks++;
                if (!covered_reset[settle_value][phase])
                    fail(UNCOVERED, $sformatf("no reset in phase %0d with SETTLE %0d", phase, settle_value));
            end
        end
        for (int value = 0; value < 4; value++) begin
            checks += 3;
            if (!covered_mode_sleep[value])
                fail(UNCOVERED, $sformatf("no sleep entry with mode %b", value[1:0]));
            if (!covered_mode_wake[value])
                fail(UNCOVERED, $sformatf("no wake with mode %b", value[1:0]));
            if (!covered_mode_reset[value])
                fail(UNCOVERED, $sformatf("no reset while asleep with mode %b", value[1:0]));
        end
        for (int signal = 0; signal < 2; signal++) begin
            for (int phase = 1; phase <= ENTERING_PHASE; phase++) begin
                if (phase != 1 && phase != ACTIVE_PHASE && phase != ENTERING_PHASE)
                    continue;
                checks++;
                if (!covered_awake_change[signal][phase])
                    fail(UNCOVERED, $sformatf("%s never changed in phase %0d",
                                              signal ? "TEST_EN" : "SD", phase));
            end
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
