// Real-number model of the devnap macro, with its cell and periphery rails as real nodes.
`timescale 1ns/1ps

module devnap_model #(
    // VCELL SEGMENTS
    // A segment conducts its drawn width times g_on_us_per_um. The widths are the
    // schematic's and only the unit conductance comes from the extracted header, so
    // a segment lost in the layout leaves the model on the design's intent.
    parameter real w_segment1_um = 1.0,
    parameter real w_segment2_um = 2.0,
    parameter real w_segment3_um = 3.0,
    parameter real w_segment4_um = 4.0,
    parameter real g_on_us_per_um = 405.0,

    // GATE TIMING (HDR_EN at 50% to the gate at 80% and 20% of VDD)
    parameter real t_gate1_start_ns = 0.31,
    parameter real t_gate1_end_ns = 0.44,
    parameter real t_gate2_start_ns = 1.03,
    parameter real t_gate2_end_ns = 1.57,
    parameter real t_gate3_start_ns = 2.38,
    parameter real t_gate3_end_ns = 4.05,
    parameter real t_gate4_start_ns = 4.07,
    parameter real t_gate4_end_ns = 4.69,
    parameter real t_pd_ns = 0.16,

    // VPERI SWITCHES AND PULL-DOWN
    parameter real r_peri1_ohm = 613.0,
    parameter real r_peri2_ohm = 63.0,
    parameter real r_pull_down_ohm = 800.0,

    // RAILS
    parameter real rail_cap_pf = 0.73,
    parameter real peri_cap_pf = 8.0,

    // CLAMP AND ARRAY CURRENT
    // Each is exponential in VCELL about clamp_ref_v, fitted through the two levels
    // of the block bench that bracket the settled clamp level.
    parameter real clamp_ref_v = 0.96,
    parameter real clamp_na = 3.3,
    parameter real clamp_slope_mv = 35.0,
    parameter real array_na = 6.1,
    parameter real array_slope_mv = 575.0,
    parameter real thermal_mv = 25.85,  // kT/q, for the array current near 0 V
    // The clamp's exponential holds only near its level. It is bounded here, so that
    // a rail woken from VSS after shutdown does not take the fit's amperes. The bound
    // is an estimate and only acts in the first nanoseconds of such a wake, where the
    // segments carry far more.
    parameter real clamp_limit_ua = 10.0,

    // MODES
    // In rail test VCELL_TEST reaches VCELL through the port switch, whose
    // on-resistance is r_port_ohm = (VCELL_open - VCELL_loaded) / I_load with the
    // port held at 0.5 V. Every word is lost once VCELL falls below retention_v =
    // max(q0_v, q1_v), the worst cell of the drv bench at the corner.
    parameter real r_port_ohm = 2000.0,
    parameter real retention_v = 0.12,

    // READ PATH
    // Clock edge to DOUT at 50% is read_ns with both rails at VDD and grows by
    // read_slope_ns for each tenth of VDD that the lower rail lacks. Below
    // read_share_min of VDD the read is not modelled and DOUT goes unknown.
    parameter real read_ns = 1.7,
    parameter real read_slope_ns = 0.3,
    parameter real read_share_min = 0.8,

    // INTEGRATION
    parameter real step_fine_ns = 0.005,
    parameter real step_coarse_ns = 0.5,
    parameter real fine_window_ns = 12.0
) (
    input  real        VDD,
    input  real        VSS,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    input  logic [1:0] SETTLE,
    output logic       READY,
    input  logic       CS,
    input  logic       WE,
    input  logic [4:0] ADDR,
    input  logic [7:0] DIN,
    output logic [7:0] DOUT,
    input  logic       SD,
    input  logic       TEST_EN,
    input  real        VCELL_TEST
);

    logic       HDR_EN, ISO_N, CUT, TEST;
    logic [7:0] memory [0:31];
    logic [7:0] latched;
    real        vcell, vperi;      // rail nodes, in volts above VSS
    real        enable_ns;         // time of the last HDR_EN edge
    logic       shut_down = 1'b0;  // clamp cut without the port, so the next wake is a power-up

    devnap_sequencer sequencer (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .SETTLE(SETTLE), .SD(SD), .TEST_EN(TEST_EN),
        .HDR_EN(HDR_EN), .ISO_N(ISO_N), .READY(READY), .CUT(CUT), .TEST(TEST)
    );

    // CURRENTS INTO VCELL
    function automatic real clamp_a(input real v);
        real exponent;
        exponent = (clamp_ref_v - v) / (1e-3 * clamp_slope_mv);
        if (exponent > $ln(1e3 * clamp_limit_ua / clamp_na))
            clamp_a = 1e-6 * clamp_limit_ua;
        else
            clamp_a = 1e-9 * clamp_na * $exp(exponent);
    endfunction

    // The fit holds near the clamp level. Its last factor takes the current to zero
    // with the rail, as a subthreshold drain current goes, so that a rail left to
    // the array in shutdown settles at VSS.
    function automatic real array_a(input real v);
        if (v <= 0.0)
            array_a = 0.0;
        else
            array_a = 1e-9 * array_na * $exp((v - clamp_ref_v) / (1e-3 * array_slope_mv))
                    * (1.0 - $exp(-v / (1e-3 * thermal_mv)));
    endfunction

    // GATE DRIVE
    // A segment's conductance grows linearly while its gate falls from 80% to 20%.
    function automatic real share_on(input real since_ns, input real start_ns, input real end_ns);
        if (since_ns <= start_ns)
            share_on = 0.0;
        else if (since_ns >= end_ns)
            share_on = 1.0;
        else
            share_on = (since_ns - start_ns) / (end_ns - start_ns);
    endfunction

    function automatic real segment_siemens(input real since_ns);
        segment_siemens = 1e-6 * g_on_us_per_um
                        * (share_on(since_ns, t_gate1_start_ns, t_gate1_end_ns) * w_segment1_um
                           + share_on(since_ns, t_gate2_start_ns, t_gate2_end_ns) * w_segment2_um
                           + share_on(since_ns, t_gate3_start_ns, t_gate3_end_ns) * w_segment3_um
                           + share_on(since_ns, t_gate4_start_ns, t_gate4_end_ns) * w_segment4_um);
    endfunction

    function automatic real switch_siemens(input real since_ns);
        switch_siemens = share_on(since_ns, t_gate1_start_ns, t_gate1_end_ns) / r_peri1_ohm
                       + share_on(since_ns, t_gate3_start_ns, t_gate3_end_ns) / r_peri2_ohm;
    endfunction

    // SETTLED CLAMP LEVEL
    // where the clamp carries the array current, by bisection
    function automatic real settled_vcell(input real supply);
        real low, high, middle;
        low = 0.0;
        high = supply;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (clamp_a(middle) > array_a(middle))
                low = middle;
            else
                high = middle;
        end
        settled_vcell = 0.5 * (low + high);
    endfunction

    // RAIL STEP
    // Conductance terms are integrated exactly over the step and the clamp and
    // array currents explicitly, so a coarse step stays stable with the header on.
    function automatic real relax(input real v, input real target, input real siemens,
                                  input real extra_a, input real cap_f, input real step_s);
        real settle;
        if (siemens > 0.0) begin
            settle = target + extra_a / siemens;
            relax = settle + (v - settle) * $exp(-siemens * step_s / cap_f);
        end else begin
            relax = v + extra_a * step_s / cap_f;
        end
    endfunction

    // DATA LOSS
    task automatic lose_words;
        for (int address = 0; address < 32; address++)
            memory[address] = 8'bx;
    endtask

    always @(HDR_EN)
        enable_ns = $realtime;

    always @(posedge HDR_EN)
        if (shut_down === 1'b1) begin
            lose_words();
            shut_down = 1'b0;
        end

    initial begin : rails
        real supply, since_ns, step_ns, cell_siemens, peri_siemens, pull_siemens, target, into_cell;
        logic asleep, unknown;
        enable_ns = 0.0;
        wait (VDD - VSS > 0.0);
        vcell = settled_vcell(VDD - VSS);
        vperi = 0.0;
        forever begin
            since_ns = $realtime - enable_ns;
            step_ns = (since_ns < fine_window_ns) ? step_fine_ns : step_coarse_ns;
            #(step_ns);
            supply = VDD - VSS;
            since_ns = $realtime - enable_ns;
            asleep = HDR_EN !== 1'b1;
            unknown = asleep && (^{CUT, TEST} === 1'bx);

            // Shutdown is taken from the settled mode bits at the step rather than
            // at their edges, because CUT and TEST change in separate delta cycles
            // when TEST_EN moves and would show a shutdown for a moment.
            if (asleep && CUT === 1'b1 && TEST === 1'b0)
                shut_down = 1'b1;

            target = supply;
            into_cell = (CUT === 1'b1 || unknown) ? 0.0 : clamp_a(vcell);
            if (!asleep) begin
                cell_siemens = segment_siemens(since_ns);
                peri_siemens = switch_siemens(since_ns);
                pull_siemens = (since_ns < t_pd_ns) ? 1.0 / r_pull_down_ohm : 0.0;
            end else begin
                cell_siemens = 0.0;
                peri_siemens = 0.0;
                pull_siemens = (since_ns < t_pd_ns) ? 0.0 : 1.0 / r_pull_down_ohm;
                if (TEST === 1'b1) begin
                    cell_siemens = 1.0 / r_port_ohm;
                    target = VCELL_TEST - VSS;
                end
            end
            vcell = relax(vcell, target, cell_siemens, into_cell - array_a(vcell),
                          1e-12 * rail_cap_pf, 1e-9 * step_ns);
            vperi = relax(vperi, supply * peri_siemens / (peri_siemens + pull_siemens + 1e-30),
                          peri_siemens + pull_siemens, 0.0, 1e-12 * peri_cap_pf, 1e-9 * step_ns);

            // An unknown mode input while asleep leaves the rail unknown, so the
            // words are lost as they would be below the retention voltage.
            if (vcell < retention_v || unknown)
                lose_words();
        end
    end

    // ACCESS
    // READY is sampled as it was before the edge, so the first access is taken at
    // the edge after READY rises, as in the macro.
    always @(posedge CLK) begin : access
        real share, delay_ns;
        if (READY === 1'b1 && CS === 1'b1) begin
            share = ((vcell < vperi) ? vcell : vperi) / (VDD - VSS);
            if (WE === 1'b1) begin
                if (share >= read_share_min)
                    memory[ADDR] <= DIN;
                else
                    memory[ADDR] <= 8'bx;
            end else if (share >= read_share_min) begin
                delay_ns = read_ns + read_slope_ns * 10.0 * (1.0 - share);
                latched <= #(delay_ns) memory[ADDR];
            end else begin
                latched <= 8'bx;
            end
        end
    end

    // DOUT is held low while ISO is asserted, and the output latch is cleared
    always @(ISO_N)
        if (ISO_N !== 1'b1)
            latched <= 8'h00;

    assign DOUT = (ISO_N === 1'b1) ? latched : 8'h00;

endmodule
