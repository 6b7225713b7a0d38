// ---------------------------------------------------------------------------
// dc_seq_tb.sv  sequencer testbench against a cycle-level model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dc_seq_tb;

    localparam real HALF          = 25.0;       // 20 MHz clock
    localparam int  MAX_TICKS     = 100000;     // half periods before the run is abandoned
    localparam int  RANDOM_CLOCKS = 30000;
    localparam int  SEED          = 4711;
    localparam int  CASES         = 12;
    localparam int  TRACE         = 300;

    // ------------------------------------------------------------------
    // pins and device
    // ------------------------------------------------------------------
    logic        clk     = 1'b0;
    logic        rstn    = 1'b0;
    logic [4:0]  gain    = 5'd18;
    logic        test    = 1'b0;
    logic [7:0]  fastcnt = 8'd0;
    wire  [12:0] sel1, sel2;
    wire         fast, hold;

    dc_seq dut (.*);

    // ------------------------------------------------------------------
    // clock: stops low while clock_on is low
    // ------------------------------------------------------------------
    logic clock_on = 1'b0;
    int   ticks    = 0;

    initial forever begin
        #(HALF);
        ticks++;
        if (ticks > MAX_TICKS) begin
            $display("abandoned after %0d half periods", ticks);
            $finish;
        end
        if (clock_on || clk) clk = ~clk;
    end

    // ------------------------------------------------------------------
    // reference model
    // ------------------------------------------------------------------
    // GAIN and TEST are sampled at every rising edge while RSTN is high, and
    // an edge acts on the samples of two and three edges before. A code is
    // taken when those two agree, from the fourth edge after RSTN rose (the
    // release) on. SEL shows the pins until the first edge after RSTN rose,
    // which takes the code from them.
    int         edges_up;              // rising edges since RSTN rose, saturating
    logic [4:0] gain_seen [0:2];       // clamped GAIN samples, newest first
    logic       test_seen [0:2];
    logic [4:0] code_m, prev_m;
    logic       overlap_m;
    int         count_m;

    function automatic logic [4:0] clamped(input logic [4:0] pins);
        return (pins > 5'd24) ? 5'd24 : pins;
    endfunction

    function automatic int stage1_tap(input int code);
        return (code < 12) ? code : 12;
    endfunction

    function automatic int stage2_tap(input int code);
        return code - stage1_tap(code);
    endfunction

    function automatic logic [12:0] one_tap(input int tap);
        logic [12:0] bits;
        for (int i = 0; i < 13; i++) bits[i] = (i == tap);
        return bits;
    endfunction

    function automatic logic [12:0] taps_of(input int stage, input int code);
        return one_tap(stage == 1 ? stage1_tap(code) : stage2_tap(code));
    endfunction

    task automatic model_reset();
        edges_up  = 0;
        overlap_m = 1'b0;
        count_m   = 0;
        for (int i = 0; i < 3; i++) begin
            gain_seen[i] = 5'd0;
            test_seen[i] = 1'b0;
        end
    endtask

    task automatic model_edge();
        logic [4:0] newer, older;
        logic       running, accept, load;
        running = (edges_up >= 4);
        newer   = gain_seen[1];
        older   = gain_seen[2];
        edges_up = (edges_up < 8) ? edges_up + 1 : 8;
        accept  = (edges_up >= 4) && (newer == older) && (newer != code_m);
        load    = accept || (edges_up == 4) || (running && test_seen[2] && !test_seen[1]);

        if (edges_up == 1) begin
            code_m    = clamped(gain);
            prev_m    = code_m;
            overlap_m = 1'b0;
        end else if (accept) begin
            prev_m    = code_m;
            code_m    = newer;
            overlap_m = 1'b1;
        end else begin
            overlap_m = 1'b0;
        end

        if (load)             count_m = fastcnt;
        else if (count_m > 0) count_m = count_m - 1;

        gain_seen[2] = gain_seen[1];
        gain_seen[1] = gain_seen[0];
        gain_seen[0] = clamped(gain);
        test_seen[2] = test_seen[1];
        test_seen[1] = test_seen[0];
        test_seen[0] = test;
    endtask

    always @(posedge clk) if (rstn === 1'b1) model_edge();
    always @(negedge rstn) model_reset();

    function automatic logic [12:0] want_sel(input int stage);
        if (rstn !== 1'b1 || edges_up == 0)
            return taps_of(stage, clamped(gain));
        return taps_of(stage, code_m) | (overlap_m ? taps_of(stage, prev_m) : 13'd0);
    endfunction

    function automatic logic want_fast();
        return (rstn === 1'b1) && (edges_up >= 4) && (count_m != 0) && !test_seen[1];
    endfunction

    // ------------------------------------------------------------------
    // bookkeeping
    // ------------------------------------------------------------------
    string case_name [CASES];
    int    case_checks [CASES];
    int    case_failed [CASES];
    int    current  = 0;
    int    failures = 0;
    int    plain;

    task automatic verify(input bit ok, input string what);
        case_checks[current]++;
        if (!ok) begin
            case_failed[current]++;
            failures++;
            if (failures <= 40)
                $display("FAIL %s at %0.3f ns: %s", case_name[current], $realtime, what);
        end
    endtask

    function automatic int ones(input logic [12:0] bits);
        int n = 0;
        for (int i = 0; i < 13; i++) if (bits[i] === 1'b1) n++;
        return n;
    endfunction

    function automatic bit known(input logic [12:0] bits);
        return ^bits !== 1'bx;
    endfunction

    task automatic check_outputs();
        logic [12:0] want1, want2;
        bit          in_reset;
        want1    = want_sel(1);
        want2    = want_sel(2);
        in_reset = (rstn !== 1'b1);
        verify(sel1 === want1, $sformatf("sel1 %b, model %b", sel1, want1));
        verify(sel2 === want2, $sformatf("sel2 %b, model %b", sel2, want2));
        verify(fast === want_fast(), $sformatf("fast %b, model %b", fast, want_fast()));
        verify(hold === test, $sformatf("hold %b, test %b", hold, test));
        verify(known(sel1) && known(sel2) && ones(sel1) >= 1 && ones(sel2) >= 1
               && ones(sel1) <= 2 && ones(sel2) <= 2,
               $sformatf("sel1 %b sel2 %b: one or two taps per stage", sel1, sel2));
        if (in_reset)
            verify(ones(sel1) == 1 && ones(sel2) == 1,
                   $sformatf("sel1 %b sel2 %b: one tap per stage in reset", sel1, sel2));
    endtask

    logic checking = 1'b0;
    always @(negedge clk) if (checking) check_outputs();

    // ------------------------------------------------------------------
    // traces: outputs at each falling edge
    // ------------------------------------------------------------------
    logic [12:0] trace1 [TRACE];
    logic [12:0] trace2 [TRACE];
    logic        trace_fast [TRACE];
    int          trace_len;

    task automatic record(input int clocks);
        trace_len = 0;
        repeat (clocks) begin
            @(negedge clk);
            #0.1;
            if (trace_len < TRACE) begin
                trace1[trace_len]     = sel1;
                trace2[trace_len]     = sel2;
                trace_fast[trace_len] = fast;
                trace_len++;
            end
        end
    endtask

    function automatic logic [12:0] traced(input int stage, input int i);
        return (stage == 1) ? trace1[i] : trace2[i];
    endfunction

    // A stage whose tap moves shows the old tap, then both taps for exactly
    // one clock, then the new tap to the end; a stage whose tap stays shows
    // that tap alone throughout.
    function automatic bit made_before_break(input int stage, input int from, input int to);
        logic [12:0] old_taps, new_taps, now;
        int          phase, both;
        bit          clean;
        old_taps = taps_of(stage, from);
        new_taps = taps_of(stage, to);
        phase    = 0;
        both     = 0;
        clean    = 1;
        for (int i = 0; i < trace_len; i++) begin
            now = traced(stage, i);
            if (old_taps == new_taps) begin
                if (now !== old_taps) clean = 0;
            end else if (now === old_taps) begin
                if (phase != 0) clean = 0;
            end else if (now === (old_taps | new_taps)) begin
                if (phase > 1) clean = 0;
                phase = 1;
                both++;
            end else if (now === new_taps) begin
                phase = 2;
            end else begin
                clean = 0;
            end
        end
        return clean && ((old_taps == new_taps) || (both == 1 && phase == 2));
    endfunction

    function automatic int fast_clocks();
        int n = 0;
        for (int i = 0; i < trace_len; i++) if (trace_fast[i] === 1'b1) n++;
        return n;
    endfunction

    // FAST high in one unbroken run at most
    function automatic bit fast_unbroken();
        int runs = 0;
        for (int i = 0; i < trace_len; i++)
            if (trace_fast[i] === 1'b1 && (i == 0 || trace_fast[i - 1] !== 1'b1)) runs++;
        return runs <= 1;
    endfunction

    // first traced clock with two taps in either stage, or -1
    function automatic int first_overlap();
        int first = -1;
        for (int i = trace_len - 1; i >= 0; i--)
            if (ones(trace1[i]) == 2 || ones(trace2[i]) == 2) first = i;
        return first;
    endfunction

    function automatic int first_fast();
        int first = -1;
        for (int i = trace_len - 1; i >= 0; i--) if (trace_fast[i] === 1'b1) first = i;
        return first;
    endfunction

    // ------------------------------------------------------------------
    // driver steps
    // ------------------------------------------------------------------
    task automatic after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic set_gain(input logic [4:0] code);
        gain = code;
        #0.5 check_outputs();
    endtask

    task automatic settle(input logic [4:0] code, input int clocks);
        after_edge(10.0);
        set_gain(code);
        repeat (clocks) @(posedge clk);
    endtask

    task automatic restart(input logic [4:0] code);
        after_edge(15.0);
        rstn = 1'b0;
        gain = code;
        #0.5 check_outputs();
        after_edge(20.0);
        rstn = 1'b1;
        #0.5 check_outputs();
    endtask

    int random_state = SEED;

    function automatic int draw(input int range);
        return $unsigned($random(random_state)) % range;
    endfunction

    // offset from a rising edge that keeps clear of both clock edges
    function automatic int off_edge();
        int offset;
        offset = 1 + draw(44);
        return (offset > 21) ? offset + 4 : offset;
    endfunction

    task automatic begin_case(input int index);
        current = index;
    endtask

    // ------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------
    initial begin
        case_name[0]  = "reset_time0";
        case_name[1]  = "reset_codes";
        case_name[2]  = "release";
        case_name[3]  = "make_before_break";
        case_name[4]  = "fast_window";
        case_name[5]  = "fastcnt_zero";
        case_name[6]  = "clamp";
        case_name[7]  = "edge_change";
        case_name[8]  = "double_change";
        case_name[9]  = "test_mode";
        case_name[10] = "release_overlap";
        case_name[11] = "random";
        for (int i = 0; i < CASES; i++) begin
            case_checks[i] = 0;
            case_failed[i] = 0;
        end
        model_reset();

        // time 0, RSTN low, no clock
        begin_case(0);
        #0.001;
        check_outputs();
        verify(sel1 === one_tap(12) && sel2 === one_tap(6),
               $sformatf("code 18 at time 0: sel1 %b sel2 %b", sel1, sel2));

        // every code in reset, no clock
        begin_case(1);
        for (int t = 0; t < 2; t++) begin
            test = t;
            for (int code = 0; code < 32; code++) begin
                int capped;
                capped = (code > 24) ? 24 : code;
                gain = code;
                #1;
                check_outputs();
                verify(sel1 === one_tap(capped < 12 ? capped : 12)
                       && sel2 === one_tap(capped > 12 ? capped - 12 : 0)
                       && fast === 1'b0 && hold === test,
                       $sformatf("code %0d test %0d in reset: sel1 %b sel2 %b fast %b hold %b",
                                 code, t, sel1, sel2, fast, hold));
            end
        end
        test = 1'b0;

        // release with the clock running: SEL holds, one fast window
        begin_case(2);
        gain     = 5'd10;
        fastcnt  = 8'd7;
        #1 check_outputs();
        clock_on = 1'b1;
        checking = 1'b1;
        repeat (3) @(posedge clk);
        after_edge(30.0);
        set_gain(5'd14);
        after_edge(20.0);
        rstn = 1'b1;
        #0.5 check_outputs();
        record(20);
        verify(first_overlap() == -1, "a tap move at the release with GAIN static");
        verify(fast_clocks() == 7 && fast_unbroken(),
               $sformatf("fast window after release: %0d clocks, want 7", fast_clocks()));
        verify(first_fast() == 4,
               $sformatf("fast window after release starts at clock %0d, want 4", first_fast()));

        // make before break, one clock
        begin_case(3);
        fastcnt = 8'd3;
        begin
            int pairs [7][2];
            pairs = '{'{10, 24}, '{24, 0}, '{0, 5}, '{5, 7}, '{12, 13},
                                 '{13, 11}, '{20, 3}};
            for (int p = 0; p < 7; p++) begin
                settle(pairs[p][0], 8);
                after_edge(10.0);
                set_gain(pairs[p][1]);
                record(10);
                for (int stage = 1; stage <= 2; stage++)
                    verify(made_before_break(stage, pairs[p][0], pairs[p][1]),
                           $sformatf("stage %0d from code %0d to %0d", stage,
                                     pairs[p][0], pairs[p][1]));
            end
        end

        // fast window length after an accepted change
        begin_case(4);
        begin
            int lengths [5];
            lengths = '{1, 2, 3, 10, 255};
            for (int k = 0; k < 5; k++) begin
                fastcnt = lengths[k];
                settle((k % 2) ? 5'd3 : 5'd21, lengths[k] + 8);
                after_edge(10.0);
                set_gain((k % 2) ? 5'd21 : 5'd3);
                record(lengths[k] + 10);
                verify(fast_clocks() == lengths[k] && fast_unbroken(),
                       $sformatf("FASTCNT %0d: fast for %0d clocks", lengths[k], fast_clocks()));
                verify(first_fast() == first_overlap() && first_fast() >= 0,
                       $sformatf("FASTCNT %0d: window at clock %0d, overlap at %0d",
                                 lengths[k], first_fast(), first_overlap()));
            end
        end

        // FASTCNT = 0: slow only, after release, code change and TEST
        begin_case(5);
        fastcnt = 8'd0;
        restart(5'd6);
        record(12);
        verify(fast_clocks() == 0, "fast after release with FASTCNT 0");
        after_edge(10.0);
        set_gain(5'd19);
        record(12);
        verify(fast_clocks() == 0, "fast after a code change with FASTCNT 0");
        after_edge(10.0);
        test = 1'b1;
        #0.5 check_outputs();
        repeat (4) @(posedge clk);
        after_edge(10.0);
        test = 1'b0;
        #0.5 check_outputs();
        record(12);
        verify(fast_clocks() == 0, "fast after the fall of TEST with FASTCNT 0");

        // codes 25..31 act as 24
        begin_case(6);
        fastcnt = 8'd4;
        settle(5'd10, 12);
        after_edge(10.0);
        set_gain(5'd31);
        record(10);
        verify(made_before_break(1, 10, 24) && made_before_break(2, 10, 24),
               "code 31 from code 10 did not move to the taps of 24");
        verify(fast_clocks() == 4, $sformatf("code 31: fast for %0d clocks", fast_clocks()));
        plain = first_overlap();
        for (int code = 25; code <= 31; code++) begin
            after_edge(10.0);
            set_gain(code);
            record(8);
            verify(first_overlap() == -1 && fast_clocks() == 0
                   && trace1[7] === one_tap(12) && trace2[7] === one_tap(12),
                   $sformatf("code %0d after 31 or 25..30 acted as a change", code));
        end
        after_edge(10.0);
        set_gain(5'd24);
        record(8);
        verify(first_overlap() == -1 && fast_clocks() == 0, "code 24 after 31 acted as a change");
        // 25 for one clock, then 26: taken as early as a plain change to 24
        settle(5'd10, 12);
        after_edge(10.0);
        set_gain(5'd25);
        after_edge(10.0);
        set_gain(5'd26);
        record(10);
        verify(first_overlap() == plain - 1 && plain > 0,
               $sformatf("10 -> 25 -> 26: overlap at clock %0d, a plain change at %0d",
                         first_overlap() + 1, plain));

        // GAIN changed at a CLK edge: in the same step (nonblocking), 1 ps
        // before and 1 ps after
        begin_case(7);
        fastcnt = 8'd5;
        for (int variant = 0; variant < 3; variant++) begin
            logic [4:0] from, to;
            from = (variant == 1) ? 5'd2 : 5'd18;
            to   = (variant == 1) ? 5'd18 : 5'd2;
            settle(from, 12);
            case (variant)
                0: begin
                    @(posedge clk);
                    gain <= to;
                end
                1: begin
                    @(negedge clk);
                    #(HALF - 0.001);
                    gain = to;
                end
                default: begin
                    @(posedge clk);
                    #0.001;
                    gain = to;
                end
            endcase
            record(12);
            verify(made_before_break(1, from, to) && made_before_break(2, from, to),
                   $sformatf("variant %0d: no clean make before break", variant));
            verify(fast_clocks() == 5 && fast_unbroken(),
                   $sformatf("variant %0d: fast for %0d clocks", variant, fast_clocks()));
        end

        // two changes inside the synchroniser's window
        begin_case(8);
        fastcnt = 8'd4;
        settle(5'd4, 12);
        after_edge(10.0);
        set_gain(5'd9);
        after_edge(10.0);
        set_gain(5'd16);
        record(12);
        verify(made_before_break(1, 4, 16) && made_before_break(2, 4, 16),
               "4 -> 9 -> 16: code 9 lasted one clock, only 4 -> 16 is taken");
        verify(fast_clocks() == 4, $sformatf("4 -> 9 -> 16: fast for %0d clocks", fast_clocks()));
        settle(5'd16, 8);
        after_edge(10.0);
        set_gain(5'd22);
        after_edge(10.0);
        set_gain(5'd16);
        record(12);
        verify(first_overlap() == -1 && fast_clocks() == 0 && trace1[11] === one_tap(12)
               && trace2[11] === one_tap(4), "16 -> 22 -> 16 for one clock acted as a change");
        after_edge(10.0);
        set_gain(5'd1);
        #24;
        set_gain(5'd2);
        record(12);
        verify(made_before_break(1, 16, 2) && made_before_break(2, 16, 2),
               "16 -> 1 -> 2 within one clock: only 16 -> 2 is taken");
        // two changes two clocks apart: each gets its own overlap
        settle(5'd2, 8);
        after_edge(10.0);
        set_gain(5'd7);
        @(posedge clk);
        after_edge(10.0);
        set_gain(5'd0);
        record(14);
        begin
            int overlaps, last, adjacent;
            overlaps = 0;
            last     = -2;
            adjacent = 0;
            for (int i = 0; i < trace_len; i++)
                if (ones(trace1[i]) == 2) begin
                    overlaps++;
                    if (i == last + 1) adjacent++;
                    last = i;
                end
            verify(overlaps == 2 && adjacent == 0 && trace1[trace_len - 1] === one_tap(0),
                   $sformatf("2 -> 7 -> 0 two clocks apart: %0d overlap clocks", overlaps));
        end

        // test mode: HOLD = TEST, FAST low while TEST is high, window on its fall
        begin_case(9);
        fastcnt = 8'd255;
        settle(5'd8, 12);
        after_edge(10.0);
        set_gain(5'd24);
        repeat (5) @(posedge clk);
        #1 verify(fast === 1'b1, "no fast window running before TEST");
        after_edge(10.0);
        test = 1'b1;
        #0.5 check_outputs();
        verify(hold === 1'b1, "HOLD does not follow TEST at once");
        fastcnt = 8'd6;
        record(30);
        begin
            bit low;
            low = 1;
            for (int i = 2; i < trace_len; i++) if (trace_fast[i] !== 1'b0) low = 0;
            verify(low, "FAST high while TEST is high, past the synchroniser");
        end
        repeat (240) @(posedge clk);
        #1 verify(fast === 1'b0 && hold === 1'b1, "FAST high or HOLD low late in test mode");
        after_edge(10.0);
        test = 1'b0;
        #0.5 check_outputs();
        verify(hold === 1'b0, "HOLD does not follow the fall of TEST at once");
        record(20);
        verify(fast_clocks() == 6 && fast_unbroken(),
               $sformatf("fall of TEST: fast for %0d clocks, want 6", fast_clocks()));
        verify(first_overlap() == -1, "the fall of TEST moved a tap");

        // GAIN change around the synchronised release
        begin_case(10);
        fastcnt = 8'd3;
        begin
            int pairs [3][2];
            pairs = '{'{18, 7}, '{0, 24}, '{24, 12}};
            for (int p = 0; p < 3; p++)
                for (int late = 0; late <= 5; late++) begin
                    int from, to;
                    from = pairs[p][0];
                    to   = pairs[p][1];
                    restart(from);
                    // RSTN rose 20 ns after an edge: change before the first
                    // edge after it (late 0) or after the late-th edge
                    if (late == 0) #5;
                    else begin
                        repeat (late) @(posedge clk);
                        #10;
                    end
                    set_gain(to);
                    record(12);
                    if (late == 0)
                        verify(first_overlap() == -1 && trace1[0] === taps_of(1, to)
                               && trace1[11] === taps_of(1, to) && trace2[11] === taps_of(2, to),
                               $sformatf("%0d -> %0d before the first edge after RSTN", from, to));
                    else
                        verify(made_before_break(1, from, to) && made_before_break(2, from, to),
                               $sformatf("%0d -> %0d after edge %0d of the release", from, to, late));
                end
        end

        // long random run against the model
        begin_case(11);
        begin
            int roll;
            for (int n = 0; n < RANDOM_CLOCKS; n++) begin
                @(posedge clk);
                roll = draw(1000);
                if (rstn === 1'b0 && roll < 300) begin
                    #(1 + draw(22));
                    rstn = 1'b1;
                    #0.5 check_outputs();
                end else if (rstn === 1'b1 && roll < 4) begin
                    #(27 + draw(20));
                    rstn = 1'b0;
                    #0.5 check_outputs();
                end else begin
                    roll = draw(1000);
                    if (roll < 10) begin
                        #(off_edge());
                        test = ~test;
                        #0.5 check_outputs();
                    end else if (roll < 20) begin
                        #(off_edge());
                        fastcnt = (draw(8) == 0) ? 8'd255 : 8'(draw(12));
                        #0.5 check_outputs();
                    end else if (roll < 156) begin
                        logic [4:0] code;
                        int         timing;
                        code   = (draw(3) == 0) ? 5'(22 + draw(10)) : 5'(draw(32));
                        timing = draw(20);
                        if (timing == 0) begin
                            gain <= code;
                        end else if (timing == 1) begin
                            #(2 * HALF - 0.001);
                            gain = code;
                        end else if (timing == 2) begin
                            #0.001;
                            gain = code;
                            #0.5 check_outputs();
                        end else begin
                            #(off_edge());
                            gain = code;
                            if (timing < 5) begin
                                #0.5 check_outputs();
                                gain = 5'(draw(32));
                            end
                            #0.5 check_outputs();
                        end
                    end
                end
            end
        end

        // results
        checking = 1'b0;
        for (int i = 0; i < CASES; i++) begin
            if (case_checks[i] == 0) begin
                $display("FAIL %s ran no check", case_name[i]);
                failures++;
                case_failed[i]++;
            end
            $display("case %s checks=%0d failed=%0d", case_name[i], case_checks[i], case_failed[i]);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
