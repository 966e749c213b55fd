// Replays a pin vector file on the devnap model and traces its rails, outputs and words.
`timescale 1ns/1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module devnap_model_tb;

    real        vdd, vss, vcell_test;
    logic       clk, rst_n, sleep, sd, test_en, cs, we;
    logic [1:0] settle;
    logic [4:0] addr;
    logic [7:0] din;
    logic       ready;
    logic [7:0] dout;

    devnap_model #(`MODEL_PARAMETERS) dut (
        .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .SETTLE(settle),
        .READY(ready), .CS(cs), .WE(we), .ADDR(addr), .DIN(din), .DOUT(dout),
        .SD(sd), .TEST_EN(test_en), .VCELL_TEST(vcell_test)
    );

    integer trace, words;
    string  vectors_path, trace_path, memory_path, words_path;
    real    traced_vcell, traced_vperi;

    // TRACE
    // A line at every pin change and wherever a rail has moved by trace_step_v
    // since the last line. DOUT is -1 while unknown.
    localparam real trace_step_v = 2e-4;

    task automatic sample;
        integer word;
        word = (^dout === 1'bx) ? -1 : dout;
        traced_vcell = dut.vcell;
        traced_vperi = dut.vperi;
        $fwrite(trace, "%.4f %.6f %.6f %0d %0d %0d %0d %0d\n", $realtime, dut.vcell, dut.vperi,
                sleep, dut.HDR_EN === 1'b1, dut.ISO_N === 1'b1, ready === 1'b1, word);
    endtask

    always @(sleep or dut.HDR_EN or dut.ISO_N or ready or dout)
        if (trace != 0)
            sample();

    always @(dut.vcell or dut.vperi)
        if (trace != 0 && (dut.vcell - traced_vcell > trace_step_v || traced_vcell - dut.vcell > trace_step_v
                           || dut.vperi - traced_vperi > trace_step_v || traced_vperi - dut.vperi > trace_step_v))
            sample();

    // WORDS
    // one line a marked vector: time, VCELL, then the 32 words, -1 where unknown
    task automatic dump_words;
        integer word;
        $fwrite(words, "%.4f %.6f", $realtime, dut.vcell);
        for (int address = 0; address < 32; address++) begin
            word = (^dut.memory[address] === 1'bx) ? -1 : dut.memory[address];
            $fwrite(words, " %0d", word);
        end
        $fwrite(words, "\n");
    endtask

    // VECTORS
    // each line: time in ns, clk rst_n sleep settle sd test_en cs we addr din vcell_test mark
    initial begin : replay
        integer source, fields, clock_level, reset_level, sleep_level, settle_level, shut_level,
                test_level, select, write, address, data, mark;
        real at, port_level;
        trace = 0;
        traced_vcell = 0.0;
        traced_vperi = 0.0;
        if (!$value$plusargs("vectors=%s", vectors_path) || !$value$plusargs("trace=%s", trace_path)
                || !$value$plusargs("memory=%s", memory_path) || !$value$plusargs("words=%s", words_path)
                || !$value$plusargs("vdd=%f", vdd)) begin
            $display("model_tb: needs +vectors, +trace, +memory, +words and +vdd");
            $fatal(1);
        end
        vss = 0.0;
        $readmemh(memory_path, dut.memory);
        source = $fopen(vectors_path, "r");
        trace = $fopen(trace_path, "w");
        words = $fopen(words_path, "w");
        if (source == 0 || trace == 0 || words == 0) begin
            $display("model_tb: cannot open %s, %s or %s", vectors_path, trace_path, words_path);
            $fatal(1);
        end
        $fwrite(trace, "time vcell vperi sleep hdr_en iso_n ready dout\n");
        $fwrite(words, "time vcell words\n");
        while (!$feof(source)) begin
            fields = $fscanf(source, "%f %d %d %d %d %d %d %d %d %d %d %f %d\n", at, clock_level,
                             reset_level, sleep_level, settle_level, shut_level, test_level, select,
                             write, address, data, port_level, mark);
            if (fields != 13) begin
                $display("model_tb: %s has a line that is not 13 numbers", vectors_path);
                $fatal(1);
            end
            if (at > $realtime)
                #(at - $realtime);
            clk = clock_level;
            rst_n = reset_level;
            sleep = sleep_level;
            settle = settle_level;
            sd = shut_level;
            test_en = test_level;
            cs = select;
            we = write;
            addr = address;
            din = data;
            vcell_test = port_level;
            if (mark != 0)
                dump_words();
        end
        #20;
        sample();
        $fclose(trace);
        $fclose(words);
        $display("model_tb: done at %.3f ns", $realtime);
        $finish;
    end

endmodule
