// ---------------------------------------------------------------------------
// dc_seq_reset_tb.sv  sequencer reset test: no unknown output
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dc_seq_reset_tb;

    localparam real HALF   = 25.0;    // 20 MHz clock
    localparam real POLL   = 1.0;     // monitor interval between output changes
    localparam int  PHASES = 7;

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
    // continuous monitor
    // ------------------------------------------------------------------
    // The outputs are sampled every POLL, half-way between the stimulus
    // steps, and 1 ps after every change of an output. must marks the output bits that have to be known: all of
    // them, except where unknown pins make a decode unknown by design.
    localparam logic [27:0] ALL       = {28{1'b1}};
    localparam logic [27:0] NONE      = 28'b0;
    localparam logic [27:0] FAST_ONLY = 28'b10;
    localparam logic [27:0] NOT_HOLD  = ~28'b1;

    logic [27:0] must = NONE;
    string       phase_name [PHASES];
    int          phase_samples [PHASES];
    int          phase_unknown [PHASES];
    int          phase    = 0;
    int          checked  = 0;
    int          x_outputs = 0;
    int          reports  = 0;
    string       where    = "start";

    task automatic sample();
        logic [27:0] outputs;
        int          unknown;
        outputs = {sel1, sel2, fast, hold};
        unknown = 0;
        for (int i = 0; i < 28; i++)
            if (must[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        checked++;
        phase_samples[phase]++;
        if (unknown > 0) begin
            x_outputs += unknown;
            phase_unknown[phase] += unknown;
            reports++;
            if (reports <= 40)
                $display("UNKNOWN %0d bits %s at %0.3f ns: sel1 %b sel2 %b fast %b hold %b",
                         unknown, where, $realtime, sel1, sel2, fast, hold);
        end
    endtask

    logic monitoring = 1'b0;
    always @(sel1, sel2, fast, hold, must) if (monitoring) #0.001 sample();
    initial begin
        #(POLL / 2);
        forever #(POLL) if (monitoring) sample();
    end

    task automatic begin_phase(input int index, input string name);
        phase             = index;
        phase_name[index] = name;
    endtask

    // ------------------------------------------------------------------
    // stimulus steps
    // ------------------------------------------------------------------
    task automatic clock(input int cycles, input string label);
        where = label;
        repeat (cycles) begin
            clk = 1'b1;
            #(HALF) clk = 1'b0;
            #(HALF);
        end
    endtask

    task automatic idle(input real time_ns, input string label);
        where = label;
        #(time_ns);
    endtask

    initial begin
        for (int i = 0; i < PHASES; i++) begin
            phase_samples[i] = 0;
            phase_unknown[i] = 0;
        end
        monitoring = 1'b1;

        // inputs unknown, nothing required
        begin_phase(0, "unknown_inputs");
        idle(5.0, "inputs unknown");

        // RSTN low with GAIN and TEST defined, CLK and FASTCNT still unknown:
        // the state of a static analog bench
        begin_phase(1, "reset_no_clock");
        rstn = 1'b0;
        gain = 5'd18;
        test = 1'b0;
        must = ALL;
        idle(2.0, "reset, no clock, FASTCNT unknown");
        for (int code = 0; code < 32; code++) begin
            gain = code;
            idle(2.0, $sformatf("reset, no clock, code %0d", code));
        end

        // no clock edge has ever come and TEST has never been high: RSTN
        // rises, GAIN moves, and only then does the clock start
        begin_phase(2, "release_no_clock");
        gain    = 5'd9;
        fastcnt = 8'd5;
        clk     = 1'b0;
        idle(20.0, "reset, clock low");
        rstn = 1'b1;
        idle(300.0, "released, no clock yet");
        gain = 5'd21;
        idle(50.0, "released, no clock, GAIN moved");
        clock(12, "first clocks after a release with no clock");
        gain = 5'd3;
        clock(12, "code change after the first clocks");

        // clock stopped: a TEST pulse, RSTN low, every code with TEST low
        // and high, RSTN high, all with no clock; then the clock restarts
        begin_phase(3, "reset_clock_stopped");
        idle(100.0, "clock stopped");
        test = 1'b1;
        idle(20.0, "clock stopped, TEST high");
        test = 1'b0;
        idle(50.0, "clock stopped, TEST low again");
        rstn = 1'b0;
        idle(100.0, "reset, clock stopped");
        for (int t = 0; t < 2; t++)
            for (int code = 0; code < 32; code++) begin
                test = t;
                gain = code;
                idle(2.0, $sformatf("reset, clock stopped, code %0d, TEST %0d", code, t));
            end
        test = 1'b0;
        gain = 5'd30;
        idle(100.0, "reset, clock stopped, code 30");
        rstn = 1'b1;
        idle(100.0, "released, clock stopped");
        clock(12, "clock restarted");

        // reset with the clock running, release, a code change and TEST
        begin_phase(4, "reset_clock_running");
        rstn = 1'b0;
        gain = 5'd7;
        clock(4, "reset, clock running");
        #10 rstn = 1'b1;
        clock(12, "after release");
        gain = 5'd23;
        clock(10, "after a code change");
        test = 1'b1;
        clock(4, "TEST high");
        test = 1'b0;
        clock(10, "after the fall of TEST");
        #7 test = 1'b1;
        #3 test = 1'b0;
        clock(10, "after a short TEST pulse");

        // RSTN low with pins unknown: SEL and HOLD decode the pins, FAST
        // must still be low
        begin_phase(5, "reset_unknown_pins");
        rstn = 1'b0;
        idle(2.0, "reset again");
        must    = FAST_ONLY;
        gain    = 5'bx;
        test    = 1'bx;
        fastcnt = 8'bx;
        clk     = 1'bx;
        idle(5.0, "reset, every other input unknown");
        must = NOT_HOLD;
        gain = 5'd12;
        idle(5.0, "reset, GAIN defined, TEST, CLK and FASTCNT unknown");

        // back from unknown inputs through reset
        begin_phase(6, "release_after_unknown");
        test    = 1'b0;
        fastcnt = 8'd3;
        clk     = 1'b0;
        must    = ALL;
        idle(2.0, "reset, inputs defined again");
        #10 rstn = 1'b1;
        idle(2.0, "released again, before the first edge");
        clock(12, "after the second release");

        monitoring = 1'b0;
        for (int i = 0; i < PHASES; i++)
            $display("phase %s samples=%0d unknown=%0d", phase_name[i], phase_samples[i],
                     phase_unknown[i]);
        $display("checked = %0d", checked);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
