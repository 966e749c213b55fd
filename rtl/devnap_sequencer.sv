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

    // Gray cycle, so every transition moves exactly one state bit
    typedef enum logic [1:0] {
        ASLEEP   = 2'b00,
        WAKING   = 2'b01,
        ACTIVE   = 2'b11,
        ENTERING = 2'b10
    } state_t;

    state_t     state, state_next;
    logic [1:0] count, count_next;  // settle edges seen, minus one

    // NEXT STATE
    always_comb begin
        state_next = state;
        count_next = 2'd0;
        case (state)
            ASLEEP:
                if (!SLEEP)
                    state_next = WAKING;
            WAKING:
                if (SLEEP)
                    state_next = ASLEEP;
                else if (count == SETTLE)
                    state_next = ACTIVE;
                else
                    count_next = count + 2'd1;
            ACTIVE:
                if (SLEEP)
                    state_next = ENTERING;
            ENTERING:
                state_next = ASLEEP;
            default:
                state_next = ASLEEP;
        endcase
    end

    // REGISTERS
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= ASLEEP;
            count <= 2'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // OUTPUT DECODE
    // Each output depends on the state bits alone. With one bit moving per
    // transition these gates cannot glitch. Every output is low in sleep, so an
    // unpowered or unreset driver reads as the safe state, and the macro makes
    // ISO from ISO_N on the always-on supply.
    assign HDR_EN = state[1] | state[0];
    assign ISO_N  = state[1];
    assign READY  = state[1] & state[0];

    // MODES
    // SD and TEST_EN reach the header only while HDR_EN is low.
    assign CUT  = ~(state[1] | state[0]) & (SD | TEST_EN);
    assign TEST = ~(state[1] | state[0]) & TEST_EN;

endmodule
