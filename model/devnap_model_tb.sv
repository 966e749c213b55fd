// Replays a pin vector file on the devnap model and traces its rails and outputs.
`timescale 1ns/1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module devnap_model_tb;

    real        vdd, vss;
    logic       clk, rst_n, sleep, cs, we;
    logic [4:0] addr;
    logic [7:0] din;
    logic       ready;
    logic [7:0] dout;

    // SETTLE = 1, so N_s = 2, as in every bench
    devnap_model #(`MODEL_PARAMETERS) dut (
        .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .SETTLE(2'd1),
        .READY(ready), .CS(cs), .WE(we), .ADDR(addr), .DIN(din), .DOUT(dout)
    );

    integer trace;
    string  vectors_path, trace_path, memory_path;

    // TRACE
    // one line at every rail step and every pin change; DOUT is -1 while unknown
    task automatic sample;
        integer word;
        word = (^dout === 1'bx) ? -1 : dout;
        $fwrite(trace, "%.4f %.6f %.6f %0d %0d %0d %0d %0d\n", $realtime, dut.vcell, dut.vperi,
                sleep, dut.HDR_EN === 1'b1, dut.ISO_N === 1'b1, ready === 1'b1, word);
    endtask

    always @(dut.vcell or dut.vperi or sleep or dut.HDR_EN or dut.ISO_N or ready or dout)
        if (trace != 0)
            sample();

    // VECTORS
    // each line: time in ns, clk rst_n sleep cs we addr din
    initial begin : replay
        integer source, fields, clock_level, reset_level, sleep_level, select, write, address, data;
        real at;
        trace = 0;
        if (!$value$plusargs("vectors=%s", vectors_path) || !$value$plusargs("trace=%s", trace_path)
                || !$value$plusargs("memory=%s", memory_path) || !$value$plusargs("vdd=%f", vdd)) begin
            $display("model_tb: needs +vectors, +trace, +memory and +vdd");
            $fatal(1);
        end
        vss = 0.0;
        $readmemh(memory_path, dut.memory);
        source = $fopen(vectors_path, "r");
        trace = $fopen(trace_path, "w");
        if (source == 0 || trace == 0) begin
            $display("model_tb: cannot open %s or %s", vectors_path, trace_path);
            $fatal(1);
        end
        $fwrite(trace, "time vcell vperi sleep hdr_en iso_n ready dout\n");
        while (!$feof(source)) begin
            fields = $fscanf(source, "%f %d %d %d %d %d %d %d\n", at, clock_level, reset_level,
                             sleep_level, select, write, address, data);
            if (fields != 8) begin
                $display("model_tb: %s has a line that is not 8 numbers", vectors_path);
                $fatal(1);
            end
            if (at > $realtime)
                #(at - $realtime);
            clk = clock_level;
            rst_n = reset_level;
            sleep = sleep_level;
            cs = select;
            we = write;
            addr = address;
            din = data;
        end
        #20;
        sample();
        $fclose(trace);
        $display("model_tb: done at %.3f ns", $realtime);
        $finish;
    end

endmodule
