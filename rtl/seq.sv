// ==================================================================================================
// seq.sv   Test-mode sequencer of the Leawell filter
// ==================================================================================================

// d_cosim needs the timescale, and its 1 ns unit is the step on which ngspice sees the outputs.
`timescale 1ns / 1ps

module seq (
    input  logic [2:0]  pins,
    output logic [27:0] ctl
);

    // ---- Pins ------------------------------------------------------------------------------------

    logic tck, trst_n, ten;

    assign tck    = pins[0];
    assign trst_n = pins[1];
    assign ten    = pins[2];

    // ---- States and control words ----------------------------------------------------------------

    localparam logic [3:0] NORMAL = 4'd0;
    localparam logic [3:0] ZERO   = 4'd1;
    localparam logic [3:0] U1A    = 4'd2;
    localparam logic [3:0] U1B    = 4'd3;
    localparam logic [3:0] U2     = 4'd4;
    localparam logic [3:0] U3     = 4'd5;
    localparam logic [3:0] U4     = 4'd6;
    localparam logic [3:0] U5     = 4'd7;
    localparam logic [3:0] U6     = 4'd8;
    localparam logic [3:0] U7     = 4'd9;
    localparam logic [3:0] U8     = 4'd10;
    localparam logic [3:0] U9     = 4'd11;

    localparam logic [27:0] CTL_NORMAL = 28'h00203FF;
    localparam logic [27:0] CTL_ZERO   = 28'h0C203FF;
    localparam logic [27:0] CTL_U1A    = 28'hE840401;
    localparam logic [27:0] CTL_U1B    = 28'hE840402;
    localparam logic [27:0] CTL_U2     = 28'hE860004;
    localparam logic [27:0] CTL_U3     = 28'hC860808;
    localparam logic [27:0] CTL_U4     = 28'hC8A1010;
    localparam logic [27:0] CTL_U5     = 28'h98A2020;
    localparam logic [27:0] CTL_U6     = 28'h9924040;
    localparam logic [27:0] CTL_U7     = 28'h3928080;
    localparam logic [27:0] CTL_U8     = 28'h3A30100;
    localparam logic [27:0] CTL_U9     = 28'h7A20200;

    // ---- State register --------------------------------------------------------------------------

    // TEN joins TRST_N in the asynchronous clear, so the register holds NORMAL for as long as the
    // filter is in normal operation and the first TCK edge after TEN rises always enters ZERO.
    logic       clear_n;
    logic [3:0] state, state_next;

    assign clear_n = trst_n & ten;

    always_comb begin
        case (state)
            NORMAL:  state_next = ZERO;
            ZERO:    state_next = U1A;
            U1A:     state_next = U1B;
            U1B:     state_next = U2;
            U2:      state_next = U3;
            U3:      state_next = U4;
            U4:      state_next = U5;
            U5:      state_next = U6;
            U6:      state_next = U7;
            U7:      state_next = U8;
            U8:      state_next = U9;
            U9:      state_next = ZERO;
            default: state_next = NORMAL;
        endcase
    end

    always_ff @(posedge tck or negedge clear_n) begin
        if (!clear_n)
            state <= NORMAL;
        else
            state <= state_next;
    end

    // ---- Control decode --------------------------------------------------------------------------

    logic [27:0] ctl_decoded;

    always_comb begin
        case (state)
            ZERO:    ctl_decoded = CTL_ZERO;
            U1A:     ctl_decoded = CTL_U1A;
            U1B:     ctl_decoded = CTL_U1B;
            U2:      ctl_decoded = CTL_U2;
            U3:      ctl_decoded = CTL_U3;
            U4:      ctl_decoded = CTL_U4;
            U5:      ctl_decoded = CTL_U5;
            U6:      ctl_decoded = CTL_U6;
            U7:      ctl_decoded = CTL_U7;
            U8:      ctl_decoded = CTL_U8;
            U9:      ctl_decoded = CTL_U9;
            default: ctl_decoded = CTL_NORMAL;
        endcase
    end

    // The gate on TEN must stay after the decode. It gives the normal word at power-up before the
    // register has been cleared or clocked.
    assign ctl = ten ? ctl_decoded : CTL_NORMAL;

endmodule
