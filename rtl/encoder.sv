// Thermometer encoder
`timescale 1ps/1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [15:1] therm,
    output logic [3:0]  dout,
    output logic [3:0]  tout,
    output logic        tstb
);

    // Code captured on edge n reaches dout on edge n + LATENCY - 1
    localparam int LATENCY = 4;
    localparam int DECIMATION = 17;
    localparam int STROBE_DELAY = 8;

    // Phase ring idles here so that it reaches phase 0 as sample k0 reaches dout
    localparam int PHASE_IDLE = DECIMATION - (LATENCY - 1);
    localparam int PHASE_BITS = (DECIMATION + 1) / 2;

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [1:0]            test_sync;
    logic                  test_mode;
    logic                  test_mode_last;
    logic                  test_mode_delayed;
    logic                  test_clk;
    logic                  load_clk;
    logic [15:1]           captured;
    logic [15:1]           resolved;
    logic [16:0]           level;
    logic [15:1]           corrected;
    logic [16:0]           bounded;
    logic [15:0]           onehot_next;
    logic [15:0]           onehot;
    logic [3:0]            code_next;
    logic [PHASE_BITS-1:0] phase;
    logic                  update;
    logic                  strobe;

    // Phase in a twisted ring of PHASE_BITS flops
    // A run of ones grows from bit 0 and then drains from it. Feeding back the
    // NOR of the two top bits skips one of the 2 * PHASE_BITS states, which
    // leaves the 17 that the decimation needs, and each phase is told by two
    // adjacent bits.
    function automatic logic [PHASE_BITS-1:0] phase_code(int position);
        logic [PHASE_BITS-1:0] ones = '1;
        if (position < PHASE_BITS)
            return ones >> (PHASE_BITS - position);
        return ones << (position - PHASE_BITS + 1);
    endfunction

    function automatic logic phase_is(logic [PHASE_BITS-1:0] code, int position);
        if (position == 0)
            return !code[0] && !code[PHASE_BITS-1];
        if (position < PHASE_BITS)
            return code[position-1] && !code[position];
        return !code[position-PHASE_BITS] && code[position-PHASE_BITS+1];
    endfunction

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise test
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], test};

    assign test_mode = test_sync[1];

    // Capture and resolve
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            captured <= '0;
            resolved <= '0;
        end else begin
            captured <= therm;
            resolved <= captured;
        end

    // Correct bubbles by three-input majority
    assign level = {1'b0, resolved, 1'b1};
    assign corrected = (level[14:0] & level[15:1]) | (level[14:0] & level[16:2])
                     | (level[15:1] & level[16:2]);

    // Find the top of the code
    assign bounded = {1'b0, corrected, 1'b1};
    assign onehot_next = bounded[15:0] & ~bounded[16:1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            onehot <= 16'b1;
        else
            onehot <= onehot_next;

    // Encode by OR
    always_comb begin
        code_next = '0;
        for (int i = 1; i < 16; i++)
            if (onehot[i])
                code_next = code_next | 4'(i);
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            dout <= '0;
        else
            dout <= code_next;

    // Gate the test registers' clock in normal mode
    // The phase ring rests at its idle value there and tstb holds, so their
    // flops need no edges. The gate stays open for one edge after test mode
    // ends, on which the ring reloads its idle value as it did ungated.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            test_mode_last <= 1'b0;
        else
            test_mode_last <= test_mode;

    clock_gate test_gate (
        .clock(clk),
        .enable(test_mode | test_mode_last),
        .gated_clock(test_clk)
    );

    // Delay the mode into the gated registers
    // The gated clock reaches the phase flops about 0.2 ns after CLKD reaches
    // test_sync, so the mode passes a kit delay cell to hold past that edge.
    // The flow keeps the cell (flow/keep_delay.tcl).
    hold_delay test_delay (
        .in(test_mode),
        .out(test_mode_delayed)
    );

    // Step the decimation phase in test mode
    // The update and strobe flags are registered from the phase before the
    // one they mark, so that tout and tstb see a flop output.
    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n) begin
            phase <= phase_code(PHASE_IDLE);
            update <= 1'b0;
            strobe <= 1'b0;
        end else if (!test_mode_delayed) begin
            phase <= phase_code(PHASE_IDLE);
            update <= 1'b0;
            strobe <= 1'b0;
        end else begin
            phase <= {phase[PHASE_BITS-2:0], !(phase[PHASE_BITS-1] || phase[PHASE_BITS-2])};
            update <= phase_is(phase, DECIMATION - 1);
            strobe <= phase_is(phase, STROBE_DELAY - 1);
        end

    // Load tout with the code that dout takes on the same edge, so tout equals
    // dout right after each update
    // Its four flops take a clock edge only when they load. Their gate takes
    // CLKD, not the test clock, because code_next comes from the CLKD flops
    // and a gate behind the test gate made the load too late to hold. The
    // code is masked by update so that the flops' inputs rest between loads.
    clock_gate load_gate (
        .clock(clk),
        .enable(update),
        .gated_clock(load_clk)
    );

    always_ff @(posedge load_clk or negedge reset_n)
        if (!reset_n)
            tout <= '0;
        else
            tout <= code_next & {4{update}};

    // Toggle tstb on each strobe
    // A fall of test idles the ring and drops a pending update or strobe.
    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n)
            tstb <= 1'b0;
        else if (strobe)
            tstb <= ~tstb;

endmodule

// Latch-based clock gate
// Synthesis places the kit's integrated gate, whose latch holds the enable
// while the clock is high, so the gated clock cannot glitch.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));
`else
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched <= enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule

// Hold delay
module hold_delay (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    sg13g2_dlygate4sd1_1 kit_delay (.A(in), .X(out));
`else
    assign out = in;
`endif

endmodule
