// ---------------------------------------------------------------------------
// dc_seq.sv  gain decode, make-before-break and fast-window sequencer
// ---------------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // decoders
    // ------------------------------------------------------------------
    // One tap per stage for every 5-bit value, so a pin decode caught
    // between two codes still closes exactly one tap. Codes 25..31 act as 24.
    function automatic logic [4:0] clamp24(input logic [4:0] code);
        clamp24 = (code > 5'd24) ? 5'd24 : code;
    endfunction

    function automatic logic [12:0] dec1(input logic [4:0] code);
        logic [4:0] tap;
        tap  = (code > 5'd12) ? 5'd12 : code;
        dec1 = 13'd1 << tap;
    endfunction

    function automatic logic [12:0] dec2(input logic [4:0] code);
        logic [4:0] tap;
        tap  = clamp24(code);
        tap  = (tap > 5'd12) ? tap - 5'd12 : 5'd0;
        dec2 = 13'd1 << tap;
    endfunction

    // ------------------------------------------------------------------
    // reset release
    // ------------------------------------------------------------------
    // RSTN clears every flop but the TEST catcher at once. Its release needs
    // no timing, because at the release edge every flop but the first
    // synchroniser stages (rst_q[0], gain_s1, test_s1) has its reset value
    // at D.
    logic [2:0] rst_q;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) rst_q <= 3'b000;
        else       rst_q <= {rst_q[1:0], 1'b1};
    wire armed = rst_q[2];

    // ------------------------------------------------------------------
    // gain synchroniser
    // ------------------------------------------------------------------
    logic [4:0] gain_s1, gain_s2, gain_s3;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            gain_s1 <= 5'd0;
            gain_s2 <= 5'd0;
            gain_s3 <= 5'd0;
        end else begin
            gain_s1 <= gain;
            gain_s2 <= gain_s1;
            gain_s3 <= gain_s2;
        end

    // Clamped samples are compared, so 25..31 agree with 24. A sample
    // caught mid-change never agrees with its neighbour.
    wire [4:0] gain_new   = clamp24(gain_s2);
    wire       gain_agree = (gain_new == clamp24(gain_s3));

    // ------------------------------------------------------------------
    // test synchroniser
    // ------------------------------------------------------------------
    // TEST sets test_seen at once and the first clock edge with TEST low
    // clears it, so a pulse shorter than a clock is still seen. test_seen
    // has no RSTN: its first edge with TEST low defines it.
    logic test_seen;
    always_ff @(posedge clk or posedge test)
        if (test) test_seen <= 1'b1;
        else      test_seen <= 1'b0;

    logic test_s1, test_s2, test_s3;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            test_s1 <= 1'b0;
            test_s2 <= 1'b0;
            test_s3 <= 1'b0;
        end else begin
            test_s1 <= test_seen;
            test_s2 <= test_s1;
            test_s3 <= test_s2;
        end
    wire test_fall = test_s3 & ~test_s2;

    // ------------------------------------------------------------------
    // accepted code
    // ------------------------------------------------------------------
    // The first agreed sample after the release is taken without overlap,
    // later ones with one clock of overlap. code_q takes nothing else.
    logic [4:0] code_q;
    logic       loaded_q, overlap_q;
    wire        first  = armed & ~loaded_q & gain_agree;
    wire        change = loaded_q & gain_agree & (gain_new != code_q);
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            code_q    <= 5'd0;
            loaded_q  <= 1'b0;
            overlap_q <= 1'b0;
        end else begin
            if (first | change) code_q <= gain_new;
            loaded_q  <= loaded_q | first;
            overlap_q <= change;
        end

    // ------------------------------------------------------------------
    // fast-window counter
    // ------------------------------------------------------------------
    // TEST high empties the counter, so the window after its fall is
    // FASTCNT clocks long whether or not one was running. FASTCNT = 0
    // gives slow mode only.
    logic [7:0] count_q;
    wire        load = first | change | (loaded_q & test_fall);
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)                 count_q <= 8'd0;
        else if (load)             count_q <= fastcnt;
        else if (test_s2)          count_q <= 8'd0;
        else if (count_q != 8'd0)  count_q <= count_q - 8'd1;

    // ------------------------------------------------------------------
    // output registers
    // ------------------------------------------------------------------
    // During the overlap the register keeps its own taps, which are the old
    // code's, beside the new code's.
    logic [12:0] sel1_q, sel2_q;
    logic        fast_q, shown_q, handed_q;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            sel1_q   <= 13'd0;
            sel2_q   <= 13'd0;
            fast_q   <= 1'b0;
            shown_q  <= 1'b0;
            handed_q <= 1'b0;
        end else begin
            if (loaded_q) begin
                sel1_q <= dec1(code_q) | (overlap_q ? sel1_q : 13'd0);
                sel2_q <= dec2(code_q) | (overlap_q ? sel2_q : 13'd0);
            end
            fast_q   <= loaded_q & (count_q != 8'd0) & ~test_s2;
            shown_q  <= loaded_q;
            handed_q <= shown_q;
        end

    // ------------------------------------------------------------------
    // outputs
    // ------------------------------------------------------------------
    // In reset, and until the registers hold a code, SEL decodes the pins
    // so that it is one-hot with no clock. The pin decode stays one clock
    // beside the first registered taps, so the hand-over is made before it
    // is broken. RSTN gates the registers at the outputs as well, so that
    // the reset decode does not wait for a reset edge. Out of reset pin_on
    // holds the gate after the pin decode, so a change on the pins cannot
    // reach SEL; the testbench checks this with unknown pins.
    (* keep *) wire [12:0] pin_sel1 = dec1(gain);
    (* keep *) wire [12:0] pin_sel2 = dec2(gain);
    (* keep *) wire        pin_on   = ~rstn | ~handed_q;

    assign sel1 = (sel1_q & {13{rstn}}) | (pin_sel1 & {13{pin_on}});
    assign sel2 = (sel2_q & {13{rstn}}) | (pin_sel2 & {13{pin_on}});
    assign fast = fast_q & rstn;
    assign hold = test;

endmodule
