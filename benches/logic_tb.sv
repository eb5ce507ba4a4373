`timescale 1ns / 1ps

module logic_tb;

    localparam real SUPPLY_V = 1.8;
    // minimum reset of the macro
    localparam real RESET_NS = 3000.0;
    localparam real TIMEOUT_NS = 200000.0;
    localparam real WATCH_NS = 5000.0;
    localparam int CLK_EDGES = 64;
    localparam int CUT_AFTER_BIT = 20;
    localparam int MAX_WORDS = 16;

    real vdda;
    real vccd;
    real fg_one;
    real fg_zero;
    real fg_ref;
    logic reset = 1'b1;
    logic done;
    logic [63:0] word;

    int checks;
    int failures;
    int edges;
    int edges_at_done;
    int done_rises;
    int early_words;
    int late_changes;
    logic watching;
    realtime done_time;

    maaload_model macro (
        .reset (reset),
        .vdda  (vdda),
        .vccd  (vccd),
        .done  (done),
        .word  (word)
    );

    // monitors, cleared at each reset
    initial forever begin
        @(posedge macro.core.clk);
        if (!reset) edges++;
    end

    initial forever begin
        @(posedge done);
        done_rises++;
        edges_at_done = edges;
        done_time = $realtime;
        watching = 1'b1;
    end

    initial forever begin
        @(word);
        if (word != '0 && !done) early_words++;
    end

    // done drops rd_en and the row and wraps the count in its own time step, so only later changes count
    initial forever begin
        @(word or done or macro.core.clk or macro.core.rd_en or macro.core.row or macro.core.col);
        if (watching && $realtime > done_time) late_changes++;
    end

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "logic_tb: plusarg %s is missing", name);
        return value;
    endfunction

    function automatic logic [63:0] checkerboard();
        logic [63:0] pattern;
        for (int n = 0; n < 64; n++)
            pattern[n] = (n / 4 + n % 4) % 2 == 0;
        return pattern;
    endfunction

    task automatic check(input logic passed, input string load_name, input string miss);
        checks++;
        if (!passed) begin
            failures++;
            $display("miss: %s, %s", load_name, miss);
        end
    endtask

    task automatic store(input logic [63:0] pattern);
        for (int i = 0; i < 64; i++)
            macro.store_cell(6'(i), pattern[i] ? fg_one : fg_zero);
        for (int r = 0; r < 16; r++)
            macro.store_reference(4'(r), fg_ref);
    endtask

    // reset, from whatever the last load left
    task automatic start(input string load_name, input logic [63:0] pattern);
        logic quiet;
        watching = 1'b0;
        done_rises = 0;
        early_words = 0;
        late_changes = 0;
        reset = 1'b1;
        store(pattern);
        #1;
        quiet = !done && word == '0;
        #(RESET_NS - 1.0);
        quiet = quiet && !done && word == '0 && done_rises == 0;
        check(quiet, load_name, "done or the word not at zero under reset");
        edges = 0;
        reset = 1'b0;
    endtask

    task automatic load(input string load_name, input logic [63:0] pattern);
        logic [63:0] captured;
        start(load_name, pattern);
        fork
            wait (done_rises != 0);
            #(TIMEOUT_NS);
        join_any
        #1;
        captured = word;
        #(WATCH_NS);

        check(early_words == 0, load_name, $sformatf("%0d nonzero words before done", early_words));
        if (done_rises == 0)
            check(1'b0, load_name, $sformatf("no done within %0.0f us of release", TIMEOUT_NS / 1000.0));
        else
            check(edges_at_done == CLK_EDGES, load_name,
                  $sformatf("done after %0d rising clk edges", edges_at_done));
        check(done_rises == 1, load_name, $sformatf("done rose %0d times", done_rises));
        check(done_rises != 0 && captured == pattern, load_name,
              $sformatf("word %016h at done for %016h, %0d of 64 bits wrong",
                        captured, pattern, $countones(captured ^ pattern)));
        check(late_changes == 0, load_name, $sformatf("%0d changes after done", late_changes));
    endtask

    // reset asserted mid-evaluate, where pre is low, so the reset itself raises clk
    task automatic cut_load(input string load_name, input logic [63:0] pattern);
        logic reached;
        start(load_name, pattern);
        fork
            wait (edges > CUT_AFTER_BIT);
            #(TIMEOUT_NS);
        join_any
        reached = edges > CUT_AFTER_BIT;
        if (reached) begin
            @(posedge macro.sae);
            #10;
        end
        check(reached, load_name, $sformatf("bit %0d not stored within %0.0f us of release",
                                            CUT_AFTER_BIT, TIMEOUT_NS / 1000.0));
        check(done_rises == 0 && early_words == 0, load_name, "done or a nonzero word before the cut");
    endtask

    initial begin
        logic [63:0] own [MAX_WORDS];
        int count;
        logic [63:0] board;

        vdda = SUPPLY_V;
        vccd = SUPPLY_V;
        fg_one = plusarg("fg_one");
        fg_zero = plusarg("fg_zero");
        fg_ref = plusarg("fg_ref");
        if (!$value$plusargs("word_count=%d", count) || count < 1 || count > MAX_WORDS)
            $fatal(1, "logic_tb: plusarg word_count is missing or out of range");
        for (int i = 0; i < count; i++)
            if (!$value$plusargs($sformatf("word%0d=%%h", i), own[i]))
                $fatal(1, "logic_tb: plusarg word%0d is missing", i);
        board = checkerboard();

        load("checkerboard", board);
        load("inverse", ~board);
        for (int i = 0; i < count; i++)
            load($sformatf("own word %0d", i + 1), own[i]);
        cut_load($sformatf("checkerboard cut after bit %0d", CUT_AFTER_BIT), board);
        load("checkerboard after the cut", board);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
