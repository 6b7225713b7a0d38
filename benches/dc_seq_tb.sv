// ---------------------------------------------------------------------------
// dc_seq_tb.sv  sequencer testbench against a cycle-level model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dc_seq_tb;

    localparam real HALF          = 25.0;       // 20 MHz clock
    localparam int  MAX_TICKS     = 400000;     // half periods before the run is abandoned
    localparam int  RANDOM_CLOCKS = 30000;
    localparam int  SEED          = 4711;
    localparam int  CASES         = 16;
    localparam int  TRACE         = 300;
    localparam real SKEW          = 1.0;        // bit skew of a GAIN change, first to last bit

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
    // an edge acts on the samples of two and three edges before. A TEST
    // pulse is held until the first edge with TEST low, so every pulse is
    // sampled. From the fourth edge after RSTN rose, the first pair of
    // agreeing samples is taken as the code, and each later agreeing pair
    // that differs from it is a change. SEL and FAST are registers one edge
    // behind that state. SEL also shows the pin decode, in reset and until
    // two edges after the first code was taken.
    int          edges_up;             // rising edges since RSTN rose, saturating
    logic [4:0]  gain_seen [0:2];      // clamped GAIN samples, newest first
    logic        test_held = 1'b0;     // TEST since the last edge that saw it low
    logic        test_seen [0:2];
    logic [4:0]  code_m;
    logic        loaded_m, overlap_m, shown_m, handed_m, fast_m;
    logic [12:0] reg1_m, reg2_m;
    int          count_m;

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
        code = clamped(code);
        return one_tap(stage == 1 ? stage1_tap(code) : stage2_tap(code));
    endfunction

    task automatic model_reset();
        edges_up  = 0;
        code_m    = 5'd0;
        loaded_m  = 1'b0;
        overlap_m = 1'b0;
        shown_m   = 1'b0;
        handed_m  = 1'b0;
        fast_m    = 1'b0;
        reg1_m    = 13'd0;
        reg2_m    = 13'd0;
        count_m   = 0;
        for (int i = 0; i < 3; i++) begin
            gain_seen[i] = 5'd0;
            test_seen[i] = 1'b0;
        end
    endtask

    task automatic model_edge();
        logic [4:0] newer, older;
        logic       armed, first, accept, load;
        armed  = (edges_up >= 3);
        newer  = gain_seen[1];
        older  = gain_seen[2];
        first  = armed && !loaded_m && (newer == older);
        accept = loaded_m && (newer == older) && (newer != code_m);
        load   = first || accept || (loaded_m && test_seen[2] && !test_seen[1]);

        if (loaded_m) begin
            reg1_m = taps_of(1, code_m) | (overlap_m ? reg1_m : 13'd0);
            reg2_m = taps_of(2, code_m) | (overlap_m ? reg2_m : 13'd0);
        end
        fast_m   = loaded_m && (count_m != 0) && !test_seen[1];
        handed_m = shown_m;
        shown_m  = loaded_m;

        if (first || accept) code_m = newer;
        loaded_m  = loaded_m || first;
        overlap_m = accept;

        if (load)              count_m = fastcnt;
        else if (test_seen[1]) count_m = 0;
        else if (count_m > 0)  count_m = count_m - 1;

        gain_seen[2] = gain_seen[1];
        gain_seen[1] = gain_seen[0];
        gain_seen[0] = clamped(gain);
        test_seen[2] = test_seen[1];
        test_seen[1] = test_seen[0];
        test_seen[0] = test_held;
        edges_up     = (edges_up < 16) ? edges_up + 1 : 16;
    endtask

    always @(posedge clk) begin
        if (rstn === 1'b1) model_edge();
        test_held = (test === 1'b1);
    end
    always @(posedge test) test_held = 1'b1;
    always @(negedge rstn) model_reset();

    function automatic bit pins_on();
        return (rstn !== 1'b1) || !handed_m;
    endfunction

    function automatic logic [12:0] want_sel(input int stage);
        logic [12:0] registered;
        registered = (rstn === 1'b1) ? ((stage == 1) ? reg1_m : reg2_m) : 13'd0;
        return registered | (pins_on() ? taps_of(stage, gain) : 13'd0);
    endfunction

    function automatic logic want_fast();
        return (rstn === 1'b1) && fast_m;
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
        want1 = want_sel(1);
        want2 = want_sel(2);
        verify(sel1 === want1, $sformatf("sel1 %b, model %b", sel1, want1));
        verify(sel2 === want2, $sformatf("sel2 %b, model %b", sel2, want2));
        verify(fast === want_fast(), $sformatf("fast %b, model %b", fast, want_fast()));
    endtask

    logic checking = 1'b0;
    always @(negedge clk) if (checking) check_outputs();

    // ------------------------------------------------------------------
    // continuous monitor
    // ------------------------------------------------------------------
    // Every change of an output is checked 1 ps later: known levels, one or
    // two taps per stage, one in reset, HOLD equal to TEST. While a skewed
    // change is watched, each tap must belong to the old or the new code,
    // except that the pin decode, while on, shows the pins as they pass
    // through other values.
    logic        monitoring = 1'b0;
    logic        skew_watch = 1'b0;
    logic [4:0]  skew_from, skew_to;

    task automatic watch();
        logic [12:0] allowed1, allowed2;
        logic [4:0]  now;
        verify(known(sel1) && known(sel2) && (fast === 1'b0 || fast === 1'b1),
               $sformatf("unknown output: sel1 %b sel2 %b fast %b", sel1, sel2, fast));
        verify(ones(sel1) >= 1 && ones(sel2) >= 1 && ones(sel1) <= 2 && ones(sel2) <= 2,
               $sformatf("sel1 %b sel2 %b: one or two taps per stage", sel1, sel2));
        if (rstn !== 1'b1)
            verify(ones(sel1) == 1 && ones(sel2) == 1,
                   $sformatf("sel1 %b sel2 %b: one tap per stage in reset", sel1, sel2));
        verify(hold === test, $sformatf("hold %b, test %b", hold, test));
        if (skew_watch) begin
            allowed1 = taps_of(1, skew_from) | taps_of(1, skew_to);
            allowed2 = taps_of(2, skew_from) | taps_of(2, skew_to);
            now      = clamped(gain);
            if (pins_on() && now != clamped(skew_from) && now != clamped(skew_to)) begin
                allowed1 |= taps_of(1, gain);
                allowed2 |= taps_of(2, gain);
            end
            verify((sel1 & ~allowed1) == 13'd0 && (sel2 & ~allowed2) == 13'd0,
                   $sformatf("%0d -> %0d: sel1 %b sel2 %b with GAIN %0d", skew_from, skew_to,
                             sel1, sel2, gain));
        end
    endtask

    always @(sel1, sel2, fast, hold, test) if (monitoring) #0.001 watch();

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

    // Every traced clock shows the old taps, the new taps or both, each step
    // keeps a tap closed, and the trace ends on the new taps alone.
    function automatic bit kept_a_tap(input int stage, input int from, input int to);
        logic [12:0] old_taps, new_taps, now, previous;
        bit          clean;
        old_taps = taps_of(stage, from);
        new_taps = taps_of(stage, to);
        clean    = 1;
        for (int i = 0; i < trace_len; i++) begin
            now = traced(stage, i);
            if (now !== old_taps && now !== new_taps && now !== (old_taps | new_taps)) clean = 0;
            if (i > 0 && (now & previous) == 13'd0) clean = 0;
            previous = now;
        end
        return clean && traced(stage, trace_len - 1) === new_taps;
    endfunction

    function automatic int fast_clocks();
        int n = 0;
        for (int i = 0; i < trace_len; i++) if (trace_fast[i] === 1'b1) n++;
        return n;
    endfunction

    function automatic int fast_runs();
        int runs = 0;
        for (int i = 0; i < trace_len; i++)
            if (trace_fast[i] === 1'b1 && (i == 0 || trace_fast[i - 1] !== 1'b1)) runs++;
        return runs;
    endfunction

    // FAST high in one unbroken run at most
    function automatic bit fast_unbroken();
        return fast_runs() <= 1;
    endfunction

    // length of the last run of FAST, which must end inside the trace
    function automatic int last_run();
        int n = 0;
        int i = trace_len - 1;
        if (trace_fast[i] === 1'b1) return -1;
        while (i >= 0 && trace_fast[i] !== 1'b1) i--;
        while (i >= 0 && trace_fast[i] === 1'b1) begin
            n++;
            i--;
        end
        return n;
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

    // GAIN from its present code to another, bit by bit in the given order
    // (three bits of bit number each, first bit lowest) over SKEW, the first
    // bit lead ns before the next rising edge
    task automatic skewed_change(input logic [4:0] to, input logic [14:0] order, input real lead);
        int  moving [5];
        int  n, bit_number;
        real step, waited;
        n = 0;
        for (int i = 0; i < 5; i++) begin
            bit_number = order[3 * i +: 3];
            if (gain[bit_number] !== to[bit_number]) begin
                moving[n] = bit_number;
                n++;
            end
        end
        step = (n > 1) ? SKEW / (n - 1) : 0.0;
        @(negedge clk);
        #(HALF - lead);
        waited = 0.0;
        for (int i = 0; i < n; i++) begin
            #(step * i - waited);
            waited = step * i;
            gain[moving[i]] = to[moving[i]];
        end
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

    task automatic test_pulse(input real width);
        test = 1'b1;
        #(width);
        test = 1'b0;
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
        case_name[11] = "handover_skew";
        case_name[12] = "test_short";
        case_name[13] = "test_in_window";
        case_name[14] = "glitch_free";
        case_name[15] = "random";
        for (int i = 0; i < CASES; i++) begin
            case_checks[i] = 0;
            case_failed[i] = 0;
        end
        model_reset();

        // time 0, RSTN low, no clock
        begin_case(0);
        #0.001;
        check_outputs();
        watch();
        verify(sel1 === one_tap(12) && sel2 === one_tap(6),
               $sformatf("code 18 at time 0: sel1 %b sel2 %b", sel1, sel2));
        monitoring = 1'b1;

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

        // release with the clock running: SEL holds, one fast window from
        // the fifth edge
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
        verify(first_fast() == 5,
               $sformatf("fast window after release starts at clock %0d, want 5", first_fast()));

        // make before break, one clock, the new tap on the fifth edge after
        // the change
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
                verify(first_overlap() == 5,
                       $sformatf("%0d -> %0d: new tap at clock %0d, want 5", pairs[p][0],
                                 pairs[p][1], first_overlap()));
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
            for (int i = 3; i < trace_len; i++) if (trace_fast[i] !== 1'b0) low = 0;
            verify(low, "FAST high while TEST is high, past the synchroniser and its register");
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

        // GAIN change around the hand-over: RSTN rose 20 ns after an edge,
        // GAIN changes before the first edge after it (late 0) or 10 ns
        // after the late-th edge. Until the pin decode goes off at the sixth
        // edge it shows the change at once; the registers may still take
        // the old code first, and every later step keeps a tap closed.
        begin_case(10);
        fastcnt = 8'd3;
        begin
            int pairs [3][2];
            pairs = '{'{18, 7}, '{0, 24}, '{24, 12}};
            for (int p = 0; p < 3; p++)
                for (int late = 0; late <= 7; late++) begin
                    int from, to;
                    from = pairs[p][0];
                    to   = pairs[p][1];
                    restart(from);
                    if (late == 0) #5;
                    else begin
                        repeat (late) @(posedge clk);
                        #10;
                    end
                    set_gain(to);
                    record(14);
                    if (late == 0)
                        verify(first_overlap() == -1 && trace1[0] === taps_of(1, to)
                               && trace1[13] === taps_of(1, to) && trace2[13] === taps_of(2, to),
                               $sformatf("%0d -> %0d before the first edge after RSTN", from, to));
                    else if (late <= 5)
                        verify(kept_a_tap(1, from, to) && kept_a_tap(2, from, to)
                               && (trace1[0] & taps_of(1, to)) != 0
                               && (trace2[0] & taps_of(2, to)) != 0,
                               $sformatf("%0d -> %0d after edge %0d of the release", from, to, late));
                    else
                        verify(made_before_break(1, from, to) && made_before_break(2, from, to),
                               $sformatf("%0d -> %0d after edge %0d of the release", from, to, late));
                end
        end

        // GAIN bits skewed by 1 ns across one of the first eight edges after
        // RSTN rose, hand-over edges included: the taps are the old code's
        // or the new code's at every instant but those where the pin decode
        // shows the pins in between
        begin_case(11);
        fastcnt = 8'd3;
        begin
            int   pairs [8][2];
            logic [14:0] orders [3];
            real  leads [4];
            pairs  = '{'{15, 16}, '{16, 15}, '{24, 7}, '{7, 24}, '{0, 31}, '{31, 0},
                       '{12, 13}, '{11, 20}};
            orders = '{{3'd4, 3'd3, 3'd2, 3'd1, 3'd0}, {3'd0, 3'd1, 3'd2, 3'd3, 3'd4},
                       {3'd3, 3'd1, 3'd0, 3'd2, 3'd4}};
            leads  = '{0.9, 0.62, 0.38, 0.1};
            for (int p = 0; p < 8; p++)
                for (int nth = 1; nth <= 8; nth++)
                    for (int o = 0; o < 3; o++)
                        for (int l = 0; l < 4; l++) begin
                            restart(pairs[p][0]);
                            skew_from  = pairs[p][0];
                            skew_to    = pairs[p][1];
                            skew_watch = 1'b1;
                            repeat (nth - 1) @(posedge clk);
                            skewed_change(pairs[p][1], orders[o], leads[l]);
                            record(14);
                            skew_watch = 1'b0;
                            verify(kept_a_tap(1, pairs[p][0], pairs[p][1])
                                   && kept_a_tap(2, pairs[p][0], pairs[p][1]),
                                   $sformatf("%0d -> %0d skewed across edge %0d, order %0d, lead %0.2f",
                                             pairs[p][0], pairs[p][1], nth, o, leads[l]));
                            verify(fast_clocks() >= 3,
                                   $sformatf("%0d -> %0d skewed across edge %0d: no fast window",
                                             pairs[p][0], pairs[p][1], nth));
                        end
        end

        // TEST pulses shorter than a clock: HOLD follows the pin and a
        // window of exactly FASTCNT clocks follows, with the taps still
        begin_case(12);
        fastcnt = 8'd6;
        begin
            real widths [5];
            real starts [5];
            widths = '{0.2, 5.0, 20.0, 4.0, 49.0};
            starts = '{10.0, 10.0, 20.0, 48.0, 30.0};  // from a rising edge
            for (int k = 0; k < 5; k++) begin
                settle((k % 2) ? 5'd17 : 5'd5, 16);
                after_edge(starts[k]);
                test_pulse(widths[k]);
                record(20);
                verify(fast_clocks() == 6 && fast_unbroken() && last_run() == 6,
                       $sformatf("TEST pulse of %0.1f ns: fast for %0d clocks, want 6",
                                 widths[k], fast_clocks()));
                verify(first_overlap() == -1 && hold === 1'b0,
                       $sformatf("TEST pulse of %0.1f ns moved a tap or left HOLD high", widths[k]));
            end
        end

        // TEST inside a running window: the window stops, and the one after
        // the fall is exactly FASTCNT clocks long
        begin_case(13);
        fastcnt = 8'd20;
        begin
            real widths [4];
            widths = '{3.0, 50.0, 150.0, 600.0};
            for (int k = 0; k < 4; k++) begin
                settle((k % 2) ? 5'd20 : 5'd9, 30);
                after_edge(10.0);
                set_gain((k % 2) ? 5'd9 : 5'd20);
                repeat (10) @(posedge clk);
                #1 verify(fast === 1'b1, "no window running before the TEST pulse");
                after_edge(12.0);
                test_pulse(widths[k]);
                record(40);
                verify(last_run() == 20 && fast_runs() <= 2,
                       $sformatf("TEST of %0.1f ns in a window: last window %0d clocks, want 20",
                                 widths[k], last_run()));
            end
        end

        // GAIN and FASTCNT unknown between two clock edges, out of reset and
        // after the hand-over: if SEL and FAST hold their levels through it,
        // no change on those pins can reach them, whatever the gate delays
        begin_case(14);
        begin
            logic [4:0]  codes [4];
            logic [12:0] held1, held2;
            logic        held_fast;
            codes = '{5'd0, 5'd13, 5'd24, 5'd7};
            for (int k = 0; k < 8; k++) begin
                fastcnt = (k < 4) ? 8'd200 : 8'd128;
                restart(codes[k % 4]);
                repeat (10) @(posedge clk);
                if (k >= 4) begin
                    after_edge(10.0);
                    set_gain(codes[(k + 1) % 4]);
                    repeat (4 + k) @(posedge clk);
                end
                for (int n = 0; n < 6; n++) begin
                    after_edge(5.0);
                    held1     = sel1;
                    held2     = sel2;
                    held_fast = fast;
                    gain      = 5'bx;
                    fastcnt   = 8'bx;
                    #40;
                    verify(sel1 === held1 && sel2 === held2 && fast === held_fast,
                           $sformatf("unknown GAIN and FASTCNT reached sel1 %b sel2 %b fast %b",
                                     sel1, sel2, fast));
                    gain    = codes[(k + (k >= 4)) % 4];
                    fastcnt = (k < 4) ? 8'd200 : 8'd128;
                    #0.5 check_outputs();
                end
            end
        end

        // long random run against the model
        begin_case(15);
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
                    end else if (roll < 14) begin
                        #(off_edge() - 0.5);
                        test_pulse(0.3 + draw(20));
                        #0.5 check_outputs();
                    end else if (roll < 24) begin
                        #(off_edge());
                        fastcnt = (draw(8) == 0) ? 8'd255 : 8'(draw(12));
                        #0.5 check_outputs();
                    end else if (roll < 160) begin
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
        checking   = 1'b0;
        monitoring = 1'b0;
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
