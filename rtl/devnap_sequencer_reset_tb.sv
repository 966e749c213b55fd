// Reset test of the sequencer, counting unknown outputs after a reset from unknown registers.
`timescale 1ns/1ps

`ifndef SEQUENCER
`define SEQUENCER dut
`endif

module devnap_sequencer_reset_tb;

    localparam realtime PERIOD        = 20.0;
    localparam realtime CLOCK_TO_Q    = 0.1;
    localparam realtime OUTPUT_WINDOW = 1.0;  // from reset assertion to the first sample
    localparam realtime SAMPLE        = 0.5;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       SLEEP = 1'bx;
    logic [1:0] SETTLE = 2'bxx;
    logic       SD = 1'bx;
    logic       TEST_EN = 1'bx;
    logic       READY;
    int         settle_value;

    // DEVICE UNDER TEST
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

    // SAMPLING
    int  unknowns = 0;
    int  samples = 0;
    int  resets = 0;
    bit  sampling = 1'b0;

    wire [4:0] outputs = {hdr_en, iso_n, READY, cut, test};

    always #(SAMPLE) begin
        if (sampling) begin
            samples++;
            for (int index = 0; index < 5; index++)
                if ($isunknown(outputs[index]))
                    unknowns++;
            if ($isunknown(outputs) && unknowns <= 10)
                $display("unknown at %0t ps: HDR_EN %b ISO_N %b READY %b CUT %b TEST %b",
                         $time, hdr_en, iso_n, READY, cut, test);
        end
    end

    task automatic drive(input logic sleep_value, input int edges);
        repeat (edges) begin
            @(posedge CLK);
            #(CLOCK_TO_Q) SLEEP = sleep_value;
        end
    endtask

    // Reset is asserted a quarter or three quarters of a cycle after an edge,
    // so that it meets either level of the clock, and released half a cycle
    // after the second edge that follows.
    task automatic reset_mid_cycle(input bit late = 1'b0);
        @(posedge CLK);
        #(late ? 3 * PERIOD / 4 : PERIOD / 4) RST_N = 1'b0;
        resets++;
        repeat (2) @(posedge CLK);
        #(PERIOD / 2) RST_N = 1'b1;
    endtask

    task automatic reset_in_each_phase(input bit late);
        // Asleep
        reset_mid_cycle(late);
        drive(1'b1, 2);

        // Waking, at each settle edge
        for (int cycle = 1; cycle <= (settle_value == 0 ? 1 : settle_value); cycle++) begin
            drive(1'b0, cycle);
            reset_mid_cycle(late);
            drive(1'b1, 2);
        end

        // Active
        drive(1'b0, settle_value + 3);
        reset_mid_cycle(late);
        drive(1'b1, 2);

        // Entering
        drive(1'b0, settle_value + 3);
        drive(1'b1, 1);
        reset_mid_cycle(late);
        drive(1'b1, 2);
    endtask

    // RUN
    // Reset is first asserted before the first rising edge, while every
    // register is still unknown.
    initial begin
        if (!$value$plusargs("settle=%d", settle_value) || settle_value < 0 || settle_value > 3) begin
            $display("reset test: needs +settle=0 to +settle=3");
            $fatal(1);
        end

        #(PERIOD / 4);
        if (!$isunknown(outputs)) begin
            $display("reset test: outputs already known before reset (%b)", outputs);
            $fatal(1);
        end

        // The mode inputs come from host registers that reset with the sequencer.
        RST_N = 1'b0;
        SD = 1'b0;
        TEST_EN = 1'b0;
        resets++;
        #(OUTPUT_WINDOW) sampling = 1'b1;

        // Host still in reset, then SLEEP held high
        repeat (2) @(posedge CLK);
        #(CLOCK_TO_Q) SLEEP = 1'b1;
        SETTLE = settle_value;
        #(PERIOD / 2) RST_N = 1'b1;

        // Wake, sleep entry and a second wake
        drive(1'b1, 2);
        drive(1'b0, settle_value + 4);
        drive(1'b1, 3);
        drive(1'b0, settle_value + 4);

        // Reset in each phase, in retention
        reset_in_each_phase(1'b0);
        reset_in_each_phase(1'b1);

        // Reset while asleep in shutdown, in rail test and with both, then a wake
        for (int mode = 1; mode < 4; mode++) begin
            drive(1'b1, 3);
            {TEST_EN, SD} = mode[1:0];
            drive(1'b1, 1);
            reset_mid_cycle(mode[0]);
            drive(1'b1, 2);
            drive(1'b0, settle_value + 3);
            drive(1'b1, 3);
            {TEST_EN, SD} = 2'b00;
        end

        $display("reset test: SETTLE %0d, %0d resets, %0d samples", settle_value, resets, samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
