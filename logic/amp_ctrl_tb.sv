`timescale 1ns/1ps

module amp_ctrl_tb;

    localparam real PERIOD = 31.25;
    localparam real SETTLE_NS = 20.0;
    localparam real SHIFTER_NS = 2.0;
    localparam real ALIVE_MV = 120.0;
    localparam real LOW_TARGET_MV = 235.0;
    localparam real HIGH_TARGET_MV = 320.0;
    localparam real WAKE_LIMIT_NS = 400.0;

    logic clk = 1'b0;
    logic en;
    logic reg_pin = 1'b0;
    logic hi = 1'b0;
    logic [2:0] band = 3'd0;
    logic dec = 1'b0;
    wire [2:0] code;
    wire [1:0] sel;
    wire ready;

    // Icarus misreads $isunknown of an inline concatenation, so the outputs are joined here
    wire [5:0] outputs = {code, sel, ready};

    amp_ctrl dut (
        .clk(clk),
        .en(en),
        .\reg (reg_pin),
        .hi(hi),
        .band(band),
        .dec(dec),
        .code(code),
        .sel(sel),
        .ready(ready)
    );

    int band_list[3] = '{0, 3, 7};
    string corner_names[3] = '{"slow", "typical", "fast"};
    integer failures = 0;
    integer cases = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s at %0.2f ns: %s (code %b sel %b ready %b)",
                 case_name, $realtime, message, code, sel, ready);
    endtask

    // clock, stopped only in its low phase
    logic clock_on = 1'b1;
    logic clock_stopped = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_on || clk) clk = ~clk;
        clock_stopped = !clock_on && !clk;
    end

    // analog side
    real corner_scale = 1.0;
    real strength = 1.0;
    real growth_ns = 100.0;
    real en_rise_ns = 0.0;
    real code_change_ns = -1000.0;
    logic [2:0] code_last = 3'd7;
    logic [2:0] code_before = 3'd7;

    // differential peak swing of the whole macro at tt, band 7, vtune 0.2 V, from kicked
    // transients of the fixed mode; code 0 decays. Band tracking holds the swing within a few
    // per cent across the bands.
    function automatic real code_swing_mv(input logic [2:0] c);
        case (c)
            3'd0: return 0.0;
            3'd1: return 120.0;
            3'd2: return 172.0;
            3'd3: return 225.0;
            3'd4: return 278.0;
            3'd5: return 330.0;
            3'd6: return 383.0;
            default: return 435.0;
        endcase
    endfunction

    function automatic real steady_swing_mv(input logic [2:0] c, input logic [2:0] b);
        return strength * corner_scale * code_swing_mv(c) * (1.0 + 0.005 * (7 - b));
    endfunction

    always @(posedge en) en_rise_ns = $realtime;

    always @(code) begin
        code_before = code_last;
        code_last = code;
        code_change_ns = $realtime;
    end

    // the swing follows a code change only after SETTLE_NS
    function automatic real swing_mv();
        logic [2:0] settled;
        if (en !== 1'b1 || $realtime - en_rise_ns < growth_ns) return 0.0;
        settled = $realtime - code_change_ns >= SETTLE_NS ? code_last : code_before;
        return steady_swing_mv(settled, band);
    endfunction

    function automatic real threshold_mv(input logic [1:0] s);
        case (s)
            2'd0: return ALIVE_MV;
            2'd1: return LOW_TARGET_MV;
            2'd2: return HIGH_TARGET_MV;
            default: return -1.0;
        endcase
    endfunction

    // a forced pass at the first compare that the controller reads after en
    logic force_first = 1'b0;
    int edges_since_en = 0;

    always @(posedge clk) edges_since_en = en === 1'b1 ? edges_since_en + 1 : 0;

    always @(negedge clk) begin
        if (threshold_mv(sel) < 0.0 || $isunknown(sel)) begin
            fail("threshold select out of range");
            dec <= #(SHIFTER_NS) 1'b0;
        end else if (force_first && edges_since_en == 2) begin
            dec <= #(SHIFTER_NS) 1'b1;
        end else begin
            dec <= #(SHIFTER_NS) swing_mv() >= threshold_mv(sel);
        end
    end

    function automatic logic [2:0] expected_code(input logic h, input logic [2:0] b);
        logic [2:0] base = h ? 3'd4 : 3'd2;
        real target = h ? HIGH_TARGET_MV : LOW_TARGET_MV;
        for (int i = 0; i < 4; i++)
            if (steady_swing_mv(base + i, b) >= target) return base + i;
        return base + 3'd3;
    endfunction

    // monitors
    logic ready_sampled = 1'b0;
    logic [2:0] code_sampled = 3'd7;

    always @(posedge clk) begin
        #0.5;
        if (ready_sampled === 1'b1 && ready === 1'b1 && code !== code_sampled)
            fail("code changed after ready");
        if ($isunknown(outputs))
            fail("unknown output");
        ready_sampled = ready;
        code_sampled = code;
    end

    always @(posedge ready)
        if ($realtime - code_change_ns < PERIOD - 1.0) fail("ready before the code settled");

    always @(code) if (clock_stopped && en === 1'b1) fail("code changed with the clock stopped");

    // steps
    task automatic start_case(input string name);
        case_name = name;
        cases = cases + 1;
    endtask

    task automatic corner(input real scale, input real growth, input real tank);
        corner_scale = scale;
        growth_ns = growth;
        strength = tank;
    endtask

    task automatic reset_off(input logic h, input logic [2:0] b);
        en = 1'b0;
        #1;
        if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("en low did not reset at once");
        reg_pin = 1'b1;
        hi = h;
        band = b;
        repeat (3) @(posedge clk);
    endtask

    task automatic wait_ready(input int limit, output int edges);
        edges = 0;
        while (ready !== 1'b1 && edges < limit) begin
            @(posedge clk);
            edges = edges + 1;
            #0.5;
        end
    endtask

    task automatic check_held(input logic h, input logic [2:0] b, input int cycles);
        logic [2:0] held = code;
        if (ready !== 1'b1) fail("ready low at the end of the search");
        if (held !== expected_code(h, b))
            fail($sformatf("held code %0d, expected %0d", held, expected_code(h, b)));
        if (sel !== (h ? 2'd2 : 2'd1)) fail("threshold select is not the target of hi");
        repeat (cycles) begin
            @(posedge clk);
            #0.5;
            if (code !== held || ready !== 1'b1) fail("hold broken");
        end
    endtask

    // edges from the first edge after en: the first compare read is at edge 3, the alive
    // decision at the first edge after a compare that sees the grown swing, then two trials of
    // two edges and the final step of one
    function automatic int ready_bound(input real en_ns, input real first_edge_ns);
        int alive_edge = 3;
        while (first_edge_ns + (alive_edge - 1.5) * PERIOD < en_ns + growth_ns)
            alive_edge = alive_edge + 1;
        return alive_edge + 5;
    endfunction

    task automatic wake(input logic h, input logic [2:0] b, input real offset, output int edges);
        real en_ns;
        real first_edge_ns;
        int bound;
        reset_off(h, b);
        @(posedge clk);
        #(offset);
        en = 1'b1;
        en_ns = $realtime;
        first_edge_ns = en_ns - offset + PERIOD;
        bound = ready_bound(en_ns, first_edge_ns);
        wait_ready(bound + 20, edges);
        if (edges > bound) fail($sformatf("ready after %0d edges, bound %0d", edges, bound));
        if (edges < bound - 2) fail($sformatf("ready after %0d edges, before two trials (%0d)", edges, bound));
        $display("%s: ready after %0d edges (bound %0d), %0.1f ns after en, code %0d",
                 case_name, edges, bound, $realtime - en_ns, code);
        if (growth_ns <= 150.0 && $realtime - en_ns > WAKE_LIMIT_NS)
            fail($sformatf("ready %0.1f ns after en", $realtime - en_ns));
    endtask

    task automatic change_inputs(input logic r, input logic h, input logic [2:0] b);
        logic was_ready = ready;
        reg_pin = r;
        hi = h;
        band = b;
        #0.1;
        if (was_ready && ready !== 1'b0) fail("ready did not drop at once");
    endtask

    task automatic restart_check(input logic h, input logic [2:0] b, input int limit);
        int edges;
        wait_ready(limit + 10, edges);
        if (edges > limit) fail($sformatf("new search ready after %0d edges, bound %0d", edges, limit));
        check_held(h, b, 10);
    endtask

    task automatic stop_clock();
        clock_on = 1'b0;
        wait (clock_stopped);
    endtask

    task automatic run_clock();
        clock_on = 1'b1;
        @(posedge clk);
    endtask

    initial begin
        int edges;
        logic h;
        logic [2:0] b;

        #0.1;
        en = 1'b0;
        #1;
        if (code !== 3'd7 || ready !== 1'b0) fail("en low at the start did not reset");

        // wakes at every corner, both targets and three bands
        for (int c = 0; c < 3; c++) begin
            for (int hv = 0; hv < 2; hv++) begin
                foreach (band_list[i]) begin
                    h = hv;
                    b = band_list[i];
                    start_case($sformatf("wake %s hi %0d band %0d", corner_names[c], h, b));
                    case (c)
                        0: corner(0.79, 150.0, 1.0);
                        1: corner(1.0, 100.0, 1.0);
                        default: corner(1.04, 70.0, 1.0);
                    endcase
                    wake(h, b, i % 2 ? PERIOD - 0.2 : 0.2, edges);
                    check_held(h, b, 12);
                end
            end
        end

        // en over one clock period in eight phases, at the slow corner
        for (int phase = 0; phase < 8; phase++) begin
            start_case($sformatf("wake phase %0d of 8", phase));
            corner(0.79, 150.0, 1.0);
            wake(phase % 2, 3'd7, 0.2 + phase * PERIOD / 8.0, edges);
            check_held(phase % 2, 3'd7, 4);
        end

        // a dead tank with one false pass at the first alive compare
        for (int hv = 0; hv < 2; hv++) begin
            start_case($sformatf("dead tank with a false alive pass hi %0d", hv));
            corner(1.0, 100.0, 0.0);
            reset_off(hv, 3'd2);
            force_first = 1'b1;
            en = 1'b1;
            repeat (20) begin
                @(posedge clk);
                #0.5;
                if (ready !== 1'b0) fail("ready rose on a dead tank");
            end
            force_first = 1'b0;
            if (code !== 3'd7 || sel !== 2'd0) fail("dead tank did not return to code 7");
        end

        // tank that never passes the alive floor
        for (int hv = 0; hv < 2; hv++) begin
            start_case($sformatf("dead tank hi %0d", hv));
            corner(1.0, 100.0, 0.0);
            reset_off(hv, 3'd2);
            en = 1'b1;
            repeat (40) begin
                @(posedge clk);
                #0.5;
                if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("dead tank left code 7");
            end
        end

        // alive but short of the target
        for (int hv = 0; hv < 2; hv++) begin
            start_case($sformatf("weak tank hi %0d", hv));
            corner(1.0, 100.0, 0.5);
            wake(hv, 3'd0, 0.2, edges);
            check_held(hv, 3'd0, 12);
            if (code !== (hv ? 3'd7 : 3'd5)) fail("weak tank did not hold the top code");
        end

        // hi and band changes during a search
        start_case("hi change during search");
        corner(1.0, 100.0, 1.0);
        reset_off(1'b0, 3'd0);
        en = 1'b1;
        wait (sel !== 2'd0);
        @(posedge clk);
        change_inputs(1'b1, 1'b1, 3'd0);
        restart_check(1'b1, 3'd0, 10);

        start_case("band change during search");
        reset_off(1'b1, 3'd7);
        corner(0.79, 150.0, 1.0);
        en = 1'b1;
        wait (sel !== 2'd0);
        repeat (3) @(posedge clk);
        change_inputs(1'b1, 1'b1, 3'd0);
        restart_check(1'b1, 3'd0, 12);

        // hi and band changes while held
        start_case("hi change while held");
        corner(1.04, 70.0, 1.0);
        wake(1'b1, 3'd3, 0.2, edges);
        check_held(1'b1, 3'd3, 4);
        #5;
        change_inputs(1'b1, 1'b0, 3'd3);
        restart_check(1'b0, 3'd3, 10);

        start_case("band change while held");
        #7;
        change_inputs(1'b1, 1'b0, 3'd7);
        restart_check(1'b0, 3'd7, 10);

        // clock stopped while held, then en pulses with the clock stopped
        start_case("clock stopped while held");
        corner(1.0, 100.0, 1.0);
        wake(1'b1, 3'd0, 0.2, edges);
        check_held(1'b1, 3'd0, 4);
        stop_clock();
        #300;
        if (code !== expected_code(1'b1, 3'd0) || ready !== 1'b1) fail("hold lost with the clock stopped");
        run_clock();
        check_held(1'b1, 3'd0, 6);

        start_case("en pulse with the clock stopped");
        stop_clock();
        en = 1'b0;
        #1;
        if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("en low with the clock stopped did not reset");
        #20;
        en = 1'b1;
        #200;
        if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("en back with the clock stopped left the reset");
        run_clock();
        restart_check(1'b1, 3'd0, 12);

        start_case("short en pulses with the clock stopped");
        stop_clock();
        repeat (3) begin
            en = 1'b0;
            #3;
            en = 1'b1;
            #1;
            if (code !== 3'd7 || ready !== 1'b0) fail("en pulse did not reset");
            #40;
        end
        run_clock();
        restart_check(1'b1, 3'd0, 12);

        start_case("en pulse during search");
        wait (ready === 1'b1);
        en = 1'b0;
        #1;
        if (code !== 3'd7 || ready !== 1'b0) fail("en low did not reset");
        #40;
        en = 1'b1;
        wait (sel !== 2'd0);
        repeat (2) @(posedge clk);
        en = 1'b0;
        #1;
        if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("en low during search did not reset");
        #50;
        en = 1'b1;
        restart_check(1'b1, 3'd0, 14);

        // reg toggles
        start_case("reg off while held");
        change_inputs(1'b0, 1'b1, 3'd0);
        repeat (4) @(posedge clk);
        #0.5;
        if (code !== 3'd7 || ready !== 1'b0 || sel !== 2'd0) fail("fixed mode did not return code 7");
        repeat (10) begin
            @(posedge clk);
            #0.5;
            if (code !== 3'd7 || ready !== 1'b0) fail("fixed mode moved");
        end

        start_case("reg on again");
        change_inputs(1'b1, 1'b1, 3'd0);
        restart_check(1'b1, 3'd0, 10);

        start_case("reg off then on within a search");
        change_inputs(1'b1, 1'b0, 3'd5);
        repeat (4) @(posedge clk);
        change_inputs(1'b0, 1'b0, 3'd5);
        repeat (4) @(posedge clk);
        change_inputs(1'b1, 1'b0, 3'd5);
        restart_check(1'b0, 3'd5, 10);

        start_case("wake in fixed mode");
        reset_off(1'b0, 3'd0);
        reg_pin = 1'b0;
        en = 1'b1;
        repeat (30) begin
            @(posedge clk);
            #0.5;
            if (code !== 3'd7 || ready !== 1'b0) fail("fixed mode moved");
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
