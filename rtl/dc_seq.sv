// ---------------------------------------------------------------------------
// dc_seq.sv  gain decode, make-before-break and fast-window sequencer
// ---------------------------------------------------------------------------
// Inputs GAIN, TEST and the release of RSTN have no timing to CLK: each is
// synchronised by two flops. A gain code is accepted when two successive
// synchronised samples agree; SEL and the fast-window load follow the
// accepted code. With RSTN low, and after its rise until the first CLK
// edge, SEL decodes the GAIN pins directly, so it is one-hot with no clock
// at all. That edge takes the code from the pins, so SEL does not move.
//
//   SEL       = dec(code) | (mbb_q ? dec(prev_q) : 0)     from that edge
//   SEL       = dec(clamp(GAIN))                          in reset
//   FAST      = (count != 0) & ~test_s & run
//   HOLD      = TEST (pin, direct)
//   count     <= FASTCNT on an accepted code change, on the synchronised
//                reset release and on the synchronised fall of TEST;
//                else counts down to 0. FASTCNT = 0: slow only.
// Codes 25..31 clamp to 24. Stage split: tap1 = min(c,12), tap2 = max(c-12,0).

module dc_seq (
    input  logic        clk,
    input  logic        rstn,
    input  logic [4:0]  gain,
    input  logic        test,
    input  logic [7:0]  fastcnt,
    output logic [12:0] sel1,
    output logic [12:0] sel2,
    output logic        fast,
    output logic        hold
);

    // clamp 25..31 to 24
    function automatic logic [4:0] clamp24(input logic [4:0] c);
        clamp24 = (c > 5'd24) ? 5'd24 : c;
    endfunction

    // stage 1 one-hot tap: min(c,12)
    function automatic logic [12:0] dec1(input logic [4:0] c);
        logic [4:0] t;
        t    = (c > 5'd12) ? 5'd12 : c;
        dec1 = 13'd1 << t;
    endfunction

    // stage 2 one-hot tap: max(c-12,0)
    function automatic logic [12:0] dec2(input logic [4:0] c);
        logic [4:0] t;
        t    = (c > 5'd12) ? (c - 5'd12) : 5'd0;
        dec2 = 13'd1 << t;
    endfunction

    // reset release: rst_q[0] hands SEL to the clocked path, rst_q[2] arms
    // code changes and rst_q[3] starts the fast window. rst_q[0] is not
    // synchronised: on a late RSTN rise it selects between two equal codes.
    logic [3:0] rst_q;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) rst_q <= 4'b0000;
        else       rst_q <= {rst_q[2:0], 1'b1};
    wire clocked    = rst_q[0];
    wire armed      = rst_q[2];
    wire run        = rst_q[3];
    wire release_ev = rst_q[2] & ~rst_q[3];

    // gain: two synchroniser flops and one history flop
    logic [4:0] g_s1, g_s2, g_s3;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            g_s1 <= 5'd0;
            g_s2 <= 5'd0;
            g_s3 <= 5'd0;
        end else begin
            g_s1 <= gain;
            g_s2 <= g_s1;
            g_s3 <= g_s2;
        end
    // compare clamped samples, so codes 25..31 agree with 24
    wire [4:0]  g_new   = clamp24(g_s2);
    wire        g_agree = (g_new == clamp24(g_s3));

    // test: two synchroniser flops and one history flop
    logic t_s1, t_s2, t_s3;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            t_s1 <= 1'b0;
            t_s2 <= 1'b0;
            t_s3 <= 1'b0;
        end else begin
            t_s1 <= test;
            t_s2 <= t_s1;
            t_s3 <= t_s2;
        end
    wire test_fall = t_s3 & ~t_s2;

    // accepted code, previous code, make-before-break flag
    // Until the hand-over edge code_q loads the pins that SEL decodes, so
    // SEL stays where it is at the hand-over. That load is an unsynchronised
    // sample, and only a GAIN edge inside its aperture can glitch SEL.
    // code_q has no reset, so it cannot lag rst_q[0] out of a late reset
    // release. Changes are accepted from the release edge on, when both
    // compared samples were taken at or after the hand-over.
    logic [4:0] code_q, prev_q;
    logic       mbb_q;
    wire        change = armed & g_agree & (g_new != code_q);
    always_ff @(posedge clk)
        if (!clocked) begin
            code_q <= clamp24(gain);
            prev_q <= clamp24(gain);
        end else if (change) begin
            code_q <= g_new;
            prev_q <= code_q;
        end
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) mbb_q <= 1'b0;
        else       mbb_q <= change;

    // fast-window counter
    logic [7:0] count;
    wire        load = change | release_ev | (run & test_fall);
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)               count <= 8'd0;
        else if (load)           count <= fastcnt;
        else if (count != 8'd0)  count <= count - 8'd1;

    // outputs
    wire        in_reset = ~rstn | ~clocked;
    wire [4:0]  pin_code = clamp24(gain);
    always_comb begin
        if (in_reset) begin
            sel1 = dec1(pin_code);
            sel2 = dec2(pin_code);
        end else begin
            sel1 = dec1(code_q) | (mbb_q ? dec1(prev_q) : 13'd0);
            sel2 = dec2(code_q) | (mbb_q ? dec2(prev_q) : 13'd0);
        end
    end
    assign fast = rstn & run & (count != 8'd0) & ~t_s2;
    assign hold = test;

endmodule
