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
    logic       READY;
    int         settle_value;

    // DEVICE UNDER TEST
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

    // SAMPLING
    int  unknowns = 0;
    int  samples = 0;
    bit  sampling = 1'b0;

    wire [2:0] outputs = {hdr_en, iso_n, READY};

    always #(SAMPLE) begin
        if (sampling) begin
            samples++;
            for (int index = 0; index < 3; index++)
                if ($isunknown(outputs[index]))
                    unknowns++;
            if ($isunknown(outputs) && unknowns <= 10)
                $display("unknown at %0t ps: HDR_EN %b ISO_N %b READY %b", $time, hdr_en, iso_n, READY);
        end
    end

    task automatic drive(input logic sleep_value, input int edges);
        repeat (edges) begin
            @(posedge CLK);
            #(CLOCK_TO_Q) SLEEP = sleep_value;
        end
    endtask

    task automatic reset_mid_cycle();
        @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b0;
        repeat (2) @(posedge CLK);
        #(PERIOD / 2) RST_N = 1'b1;
    endtask

    // RUN
    // Reset is first asserted before the first rising edge. An edge earlier
    // than that would clear the state in Icarus through the case default, which
    // a powered-up register does not do.
    initial begin
        if (!$value$plusargs("settle=%d", settle_value) || settle_value < 0 || settle_value > 3) begin
            $display("reset test: needs +settle=0 to +settle=3");
            $fatal(1);
        end

        #(PERIOD / 4);
        if (!$isunknown(outputs)) begin
            $display("reset test: outputs already known before reset (%b %b %b)", hdr_en, iso_n, READY);
            $fatal(1);
        end
        RST_N = 1'b0;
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

        // Reset from the awake state and a wake after it
        reset_mid_cycle();
        drive(1'b1, 2);
        drive(1'b0, settle_value + 4);
        drive(1'b1, 3);

        $display("reset test: SETTLE %0d, %0d samples", settle_value, samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
