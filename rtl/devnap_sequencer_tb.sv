// Self-checking bench of the sleep and wake sequence against a cycle-level reference.
`timescale 1ns/1ps

// HDR_EN and ISO_N are inner nets of the macro, so the bench reads them through
// the sequencer's instance path. With the macro model as the device under test,
// compile with -DSEQUENCER=dut.<sequencer instance>.
`ifndef SEQUENCER
`define SEQUENCER dut
`endif

module devnap_sequencer_tb;

    localparam realtime PERIOD        = 20.0;  // 50 MHz
    localparam realtime CLOCK_TO_Q    = 0.1;   // sg13g2_dfrbpq_1, fast corner
    localparam realtime OUTPUT_WINDOW = 1.0;   // outputs move only this soon after an edge or reset
    localparam int      RANDOM_CYCLES = 4000;
    localparam int      REPORTED      = 3;     // failures printed of each kind

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       SLEEP = 1'b1;
    logic [1:0] SETTLE = 2'd1;
    logic       READY;

    // DEVICE UNDER TEST
    // The sequencer stands in for the macro until the macro model exists. Only
    // macro ports are driven, and only READY is read as a port.
    devnap_sequencer dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .SLEEP  (SLEEP),
        .SETTLE (SETTLE),
        .HDR_EN (),
        .ISO_N  (),
        .READY  (READY)
    );

    wire hdr_en = `SEQUENCER.HDR_EN;
    wire iso_n  = `SEQUENCER.ISO_N;

    always #(PERIOD / 2) CLK = ~CLK;

    // RESULTS
    typedef enum int {HDR_EN_WRONG, ISO_N_WRONG, READY_WRONG, EARLY_ACCESS, UNSTABLE, UNCOVERED} failure_t;

    int failures = 0;
    int checks = 0;
    int reported [UNCOVERED + 1];

    task automatic fail(input failure_t kind, input string what);
        failures++;
        if (reported[kind] < REPORTED)
            $display("FAIL %0t ps: %s (SETTLE %0d)", $time, what, SETTLE);
        reported[kind]++;
    endtask

    // REFERENCE
    // Wake progress counts the rising edges that have sampled SLEEP low since
    // the header last turned off. READY rises with the edge that takes it past
    // N_s, which is E1 + N_s, and falls at the first edge that samples SLEEP
    // high. The edge after that one turns the header off whatever SLEEP is.
    int settle_edges;     // N_s
    int wake_edges;       // 0 while asleep
    bit leaving;          // READY lowered, header still on
    int edge_index = 0;
    int wake_start = -1;  // edge index of E1, -1 with no wake under way

    assign settle_edges = SETTLE + 1;

    wire expect_hdr_en = wake_edges != 0;
    wire expect_iso_n  = wake_edges > settle_edges;
    wire expect_ready  = expect_iso_n && !leaving;

    // COVERAGE
    // Bins are indexed by SETTLE and taken from the reference alone.
    bit [3:0] covered_wake;
    bit       covered_entry [4];
    bit       covered_abort [4][1:4];     // settle cycle at which SLEEP returned
    bit       covered_reset [4][0:6];     // 0 asleep, 1..4 waking, 5 awake, 6 entering

    function automatic int reference_phase();
        if (leaving)
            return 6;
        if (wake_edges > settle_edges)
            return 5;
        return wake_edges;
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            covered_reset[SETTLE][reference_phase()] = 1'b1;
            wake_edges = 0;
            leaving = 1'b0;
            wake_start = -1;
        end else begin
            edge_index++;

            // ACCESS ACCEPTANCE
            if (READY === 1'b1) begin
                checks++;
                if (wake_start < 0 || edge_index < wake_start + settle_edges + 1)
                    fail(EARLY_ACCESS, $sformatf("access accepted at edge %0d, E1 at %0d", edge_index, wake_start));
            end

            // REFERENCE STEP
            if (leaving) begin
                leaving = 1'b0;
                wake_edges = 0;
                wake_start = -1;
            end else if (wake_edges == 0) begin
                if (!SLEEP) begin
                    wake_edges = 1;
                    wake_start = edge_index;
                end
            end else if (wake_edges <= settle_edges) begin
                if (SLEEP) begin
                    covered_abort[SETTLE][wake_edges] = 1'b1;
                    wake_edges = 0;
                    wake_start = -1;
                end else begin
                    wake_edges++;
                    if (wake_edges > settle_edges)
                        covered_wake[SETTLE] = 1'b1;
                end
            end else if (SLEEP) begin
                leaving = 1'b1;
                covered_entry[SETTLE] = 1'b1;
            end
        end
    end

    // COMPARISON
    task automatic compare();
        checks += 3;
        if (hdr_en !== expect_hdr_en)
            fail(HDR_EN_WRONG, $sformatf("HDR_EN %b, expected %b", hdr_en, expect_hdr_en));
        if (iso_n !== expect_iso_n)
            fail(ISO_N_WRONG, $sformatf("ISO_N %b, expected %b", iso_n, expect_iso_n));
        if (READY !== expect_ready)
            fail(READY_WRONG, $sformatf("READY %b, expected %b", READY, expect_ready));
    endtask

    always @(negedge CLK)
        compare();

    // OUTPUT STABILITY
    // An output may move just after a rising edge or a reset assertion, never
    // in between.
    realtime last_edge = -PERIOD;
    realtime last_reset = -PERIOD;
    bit      watching = 1'b0;

    always @(posedge CLK)
        last_edge = $realtime;

    always @(negedge RST_N)
        last_reset = $realtime;

    always @(hdr_en or iso_n or READY) begin
        if (watching) begin
            checks++;
            if ($realtime - last_edge > OUTPUT_WINDOW && $realtime - last_reset > OUTPUT_WINDOW)
                fail(UNSTABLE, "output moved between edges");
        end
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

    // Reset is asserted a quarter cycle after an edge and held over two edges.
    // SETTLE changes after the first of them and RST_N rises after the second,
    // each as a host flip-flop would drive it.
    task automatic reset_pulse(input logic [1:0] settle_value);
        @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b0;
        #(OUTPUT_WINDOW) compare();
        @(posedge CLK);
        #(CLOCK_TO_Q) SETTLE = settle_value;
        @(posedge CLK);
        #(CLOCK_TO_Q) RST_N = 1'b1;
    endtask

    task automatic wake_fully();
        drive(1'b0, settle_edges + 3);
    endtask

    task automatic sleep_fully();
        drive(1'b1, 4);
    endtask

    // DIRECTED SEQUENCES
    task automatic directed(input logic [1:0] settle_value);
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

        // SLEEP returning at each settle cycle
        for (int cycle = 1; cycle <= settle_edges; cycle++) begin
            drive(1'b0, cycle);
            drive(1'b1, 2);
            wake_fully();
            sleep_fully();
        end

        // Reset in each state
        reset_pulse(settle_value);
        sleep_fully();
        for (int cycle = 1; cycle <= settle_edges; cycle++) begin
            drive(1'b0, cycle);
            reset_pulse(settle_value);
            drive(1'b1, 2);
            wake_fully();
            sleep_fully();
        end
        wake_fully();
        reset_pulse(settle_value);
        drive(1'b1, 2);
        wake_fully();
        drive(1'b1);
        reset_pulse(settle_value);
        drive(1'b1, 2);
        wake_fully();
        sleep_fully();
    endtask

    // RANDOM SEQUENCE
    // SLEEP holds each level for one to eight edges, and a reset with a new
    // SETTLE comes about once in 200 edges. The seed is a module variable
    // because vvp crashes when $random updates an automatic one.
    int seed = 32'h5eed_0001;

    task automatic random_sequence(input int cycles);
        int   length;
        logic level = 1'b1;
        int   done = 0;
        while (done < cycles) begin
            if ($unsigned($random(seed)) % 200 == 0) begin
                reset_pulse($unsigned($random(seed)) % 4);
                done += 3;
            end
            level = ~level;
            length = 1 + $unsigned($random(seed)) % 8;
            drive(level, length);
            done += length;
        end
    endtask

    // RUN
    initial begin
        #(PERIOD / 4) RST_N = 1'b0;
        #(OUTPUT_WINDOW) watching = 1'b1;

        for (int settle_value = 0; settle_value < 4; settle_value++)
            directed(settle_value);
        random_sequence(RANDOM_CYCLES);
        drive(1'b1, 4);

        // Coverage
        for (int settle_value = 0; settle_value < 4; settle_value++) begin
            checks += 2;
            if (!covered_wake[settle_value])
                fail(UNCOVERED, $sformatf("no complete wake with SETTLE %0d", settle_value));
            if (!covered_entry[settle_value])
                fail(UNCOVERED, $sformatf("no sleep entry with SETTLE %0d", settle_value));
            for (int cycle = 1; cycle <= settle_value + 1; cycle++) begin
                checks++;
                if (!covered_abort[settle_value][cycle])
                    fail(UNCOVERED, $sformatf("SLEEP never returned at settle cycle %0d with SETTLE %0d",
                                   cycle, settle_value));
            end
            for (int phase = 0; phase <= 6; phase++) begin
                if (phase > settle_value + 1 && phase < 5)
                    continue;
                checks++;
                if (!covered_reset[settle_value][phase])
                    fail(UNCOVERED, $sformatf("no reset in phase %0d with SETTLE %0d", phase, settle_value));
            end
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
