// ---------------------------------------------------------------------------
// dc_seq_reset_tb.sv  sequencer reset test: no unknown output
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dc_seq_reset_tb;

    localparam real HALF = 25.0;    // 20 MHz clock

    // ------------------------------------------------------------------
    // pins, every one unknown at the start
    // ------------------------------------------------------------------
    logic        clk;
    logic        rstn;
    logic [4:0]  gain;
    logic        test;
    logic [7:0]  fastcnt;
    wire  [12:0] sel1, sel2;
    wire         fast, hold;

    dc_seq dut (.*);

    // ------------------------------------------------------------------
    // counting
    // ------------------------------------------------------------------
    localparam logic [27:0] ALL       = {28{1'b1}};
    localparam logic [27:0] FAST_ONLY = 28'b10;
    localparam logic [27:0] NOT_HOLD  = ~28'b1;

    int checked   = 0;
    int x_outputs = 0;
    int reports   = 0;

    // outputs as one vector: sel1, sel2, fast, hold
    task automatic sample(input string where, input logic [27:0] must);
        logic [27:0] outputs;
        int          unknown;
        outputs = {sel1, sel2, fast, hold};
        unknown = 0;
        for (int i = 0; i < 28; i++)
            if (must[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        checked++;
        if (unknown > 0) begin
            x_outputs += unknown;
            reports++;
            if (reports <= 40)
                $display("UNKNOWN %0d bits %s at %0.3f ns: sel1 %b sel2 %b fast %b hold %b",
                         unknown, where, $realtime, sel1, sel2, fast, hold);
        end
    endtask

    task automatic clock(input int cycles, input string where);
        repeat (cycles) begin
            clk = 1'b1;
            #1 sample({where, ", after a rising edge"}, ALL);
            #(HALF - 1) clk = 1'b0;
            #1 sample({where, ", after a falling edge"}, ALL);
            #(HALF - 1);
        end
    endtask

    initial begin
        // inputs unknown, nothing required
        #5;

        // RSTN low with GAIN and TEST defined, CLK and FASTCNT still unknown:
        // the state of a static analog bench
        rstn = 1'b0;
        gain = 5'd18;
        test = 1'b0;
        #1 sample("reset, no clock, FASTCNT unknown", ALL);
        for (int t = 0; t < 2; t++)
            for (int code = 0; code < 32; code++) begin
                test = t;
                gain = code;
                #1 sample($sformatf("reset, no clock, code %0d, TEST %0d", code, t), ALL);
            end

        // every input defined, RSTN low
        test    = 1'b0;
        gain    = 5'd7;
        fastcnt = 8'd5;
        clk     = 1'b0;
        #1 sample("reset, inputs defined", ALL);
        clock(4, "reset, clock running");

        // release with the clock running, then a code change and a TEST pulse
        #10 rstn = 1'b1;
        #1 sample("released, before the first edge", ALL);
        clock(12, "after release");
        gain = 5'd23;
        clock(10, "after a code change");
        test = 1'b1;
        clock(4, "TEST high");
        test = 1'b0;
        clock(10, "after the fall of TEST");

        // RSTN low with pins unknown: SEL and HOLD decode the pins, FAST
        // must still be low
        rstn = 1'b0;
        #1 sample("reset again", ALL);
        gain    = 5'bx;
        test    = 1'bx;
        fastcnt = 8'bx;
        clk     = 1'bx;
        #1 sample("reset, every other input unknown", FAST_ONLY);
        gain = 5'd12;
        #1 sample("reset, GAIN defined, TEST, CLK and FASTCNT unknown", NOT_HOLD);

        // back from unknown inputs through reset
        test    = 1'b0;
        fastcnt = 8'd3;
        clk     = 1'b0;
        #1 sample("reset, inputs defined again", ALL);
        #10 rstn = 1'b1;
        #1 sample("released again, before the first edge", ALL);
        clock(12, "after the second release");

        $display("checked = %0d", checked);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
