// Wake and sleep sequencer for the devnap header, isolation and READY.
`timescale 1ns/1ps

module devnap_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    input  logic [1:0] SETTLE,
    input  logic       SD,
    input  logic       TEST_EN,
    output logic       HDR_EN,
    output logic       ISO_N,
    output logic       READY,
    output logic       CUT,      // opens the clamp's series switch
    output logic       TEST      // closes the VCELL_TEST switch
);

    // STATE
    // header, iso_armed and ready_armed change at the rising edge. released
    // changes at the falling edge and gates the two armed bits onto ISO_N and
    // READY. While released is low, the armed bits hold the settle count, so
    // both may change at one edge without reaching an output.
    //
    //   header  iso_armed  ready_armed  released  state
    //   0       0          0            0         asleep
    //   1       0          1            0         waking, two settle edges to go
    //   1       1          0            0         waking, one settle edge to go
    //   1       0          0            0, 1      waking, last settle edge
    //   1       1          1            0, 1      active (released low only between E1 and
    //                                             the next falling edge with SETTLE = 0)
    //   1       1          0            1         entering sleep
    //
    // No other code locks up. With SLEEP held, each reaches sleep or a normal
    // wake within a few edges.
    logic header, iso_armed, ready_armed;
    logic released;
    logic header_next, iso_next, ready_next, released_next;

    // WAKE ENTRY
    // E1 loads the count, so that ISO_N and READY rise at E1 + SETTLE, or with
    // SETTLE = 0 at the falling edge after E1.
    logic iso_load, ready_load;

    always_comb begin
        case (SETTLE)
            2'd0:    {iso_load, ready_load} = 2'b11;
            2'd1:    {iso_load, ready_load} = 2'b00;
            2'd2:    {iso_load, ready_load} = 2'b10;
            default: {iso_load, ready_load} = 2'b01;
        endcase
    end

    // NEXT STATE
    // A count of 01 steps to 10 and then to 00. SLEEP clears the state while
    // waking, and once sleep entry has begun the next edge clears it whatever
    // SLEEP is.
    logic active, entering;

    assign active   = iso_armed & ready_armed & released;
    assign entering = iso_armed & ~ready_armed & released;

    assign header_next   = active | (~SLEEP & ~entering);
    assign iso_next      = header ? (active | (~iso_armed & ~SLEEP)) : (~SLEEP & iso_load);
    assign ready_next    = ~SLEEP & (header ? (iso_armed ~^ ready_armed) : ready_load);
    assign released_next = header & (released | (iso_armed ~^ ready_armed));

    // REGISTERS
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            {header, iso_armed, ready_armed} <= 3'b000;
        else
            {header, iso_armed, ready_armed} <= {header_next, iso_next, ready_next};
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            released <= 1'b0;
        else
            released <= released_next;
    end

    // OUTPUT DECODE
    // HDR_EN is a flip-flop output. ISO_N and READY are each the AND of one
    // rising-edge bit and released, and only one input of each gate moves at a
    // clock edge, so none of them can glitch. Reset only clears bits, so the
    // outputs can only fall. Every output is low in sleep, so an unpowered or
    // unreset driver reads as the safe state, and the macro makes ISO from
    // ISO_N on the always-on supply.
    assign HDR_EN = header;
    assign ISO_N  = iso_armed & released;
    assign READY  = ready_armed & released;

    // MODES
    // SD and TEST_EN reach the header only while HDR_EN is low.
    assign CUT  = ~header & (SD | TEST_EN);
    assign TEST = ~header & TEST_EN;

endmodule
