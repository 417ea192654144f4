`timescale 1ns / 1ps

module crispvector_ctrl_tb;

    localparam int BANDS = 3;
    localparam int INDICES = 32;
    localparam realtime PERIOD = 1.0;
    localparam realtime SETTLE = PERIOD / 4;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic       raw_mode;
    logic [7:0] raw_state;
    logic [1:0] band;
    logic [4:0] phase;
    logic [7:0] state;

    logic [7:0] code_table [BANDS * INDICES];
    logic [7:0] applied;
    string      table_path;
    int         seed = 1;
    int         failures = 0;
    int         reset_unknown = 0;
    int         checks = 0;
    bit         reset_seen = 0;
    realtime    last_rise = -1.0;

    crispvector_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .raw_mode (raw_mode),
        .raw_state(raw_state),
        .band     (band),
        .phase    (phase),
        .state    (state)
    );

    // clock unknown until reset is asserted
    initial begin
        clk = 1'bx;
        #(1.5 * PERIOD);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    always @(posedge clk) last_rise = $realtime;

    // unknown outputs from the first assertion of reset on, sampled and on every change
    initial begin
        @(negedge rst_n);
        reset_seen = 1;
        forever begin
            #(PERIOD / 10);
            reset_unknown += $countbits(state, 1'bx, 1'bz);
        end
    end

    always @(state) begin
        if (reset_seen) reset_unknown += $countbits(state, 1'bx, 1'bz);
    end

    // with reset released, the state moves only on a rising clock edge
    always @(state) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            failures++;
            $display("fail at %0t ns: state moved to %h away from a clock edge", $realtime, state);
        end
    end

    task automatic expect_state(input logic [7:0] want, input string what);
        checks++;
        if (state !== want) begin
            failures++;
            $display("fail at %0t ns: %s, state %h, expected %h", $realtime, what, state, want);
        end
    endtask

    // inputs change on the falling edge, the state is checked before and after the rising edge
    task automatic cycle(input logic load_in, input logic raw_in, input logic [7:0] raw_value,
                         input logic [1:0] band_in, input logic [4:0] phase_in,
                         input logic [7:0] after, input string what);
        @(negedge clk);
        load = load_in;
        raw_mode = raw_in;
        raw_state = raw_value;
        band = band_in;
        phase = phase_in;
        #SETTLE;
        expect_state(applied, {what, ", before the edge"});
        @(posedge clk);
        #SETTLE;
        expect_state(after, what);
        applied = after;
    endtask

    task automatic table_load(input logic [1:0] band_in, input logic [4:0] phase_in);
        cycle(1'b1, 1'b0, 8'($random(seed)), band_in, phase_in,
              code_table[band_in * INDICES + phase_in],
              $sformatf("table load of band %0d phase %0d", band_in, phase_in));
    endtask

    task automatic idle(input int count, input string what);
        repeat (count) begin
            cycle(1'b0, 1'($random(seed)), 8'($random(seed)), 2'($random(seed)), 5'($random(seed)),
                  applied, what);
        end
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table given");
        $readmemh(table_path, code_table);
        for (int entry = 0; entry < BANDS * INDICES; entry++) begin
            if ($isunknown(code_table[entry])) begin
                failures++;
                $display("fail: table entry %0d of %s is unknown", entry, table_path);
            end
        end

        // reset with every input unknown
        {rst_n, load, raw_mode, raw_state, band, phase} = 'x;
        #(1.3 * PERIOD);
        rst_n = 1'b0;
        #SETTLE;
        applied = 8'h00;
        expect_state(applied, "reset with unknown inputs");
        repeat (3) begin
            @(posedge clk);
            #SETTLE;
            expect_state(applied, "reset held over a clock edge with unknown inputs");
        end

        // release with load low and the other inputs still unknown
        @(negedge clk);
        rst_n = 1'b1;
        load = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #SETTLE;
            expect_state(applied, "released, load low, other inputs unknown");
        end

        // every entry of every band
        for (int b = 0; b < BANDS; b++) begin
            for (int p = 0; p < INDICES; p++) table_load(2'(b), 5'(p));
        end

        // load low holds the state
        table_load(2'd1, 5'd17);
        idle(16, "load low");

        // band 3 has no table and keeps the last state
        table_load(2'd2, 5'd5);
        for (int p = 0; p < INDICES; p++) begin
            cycle(1'b1, 1'b0, 8'($random(seed)), 2'd3, 5'(p), applied, $sformatf("band 3 phase %0d", p));
        end

        // raw mode takes every state over any band and phase
        for (int value = 0; value < 256; value++) begin
            cycle(1'b1, 1'b1, 8'(value), 2'($random(seed)), 5'($random(seed)), 8'(value),
                  $sformatf("raw load of %h", value[7:0]));
        end
        idle(8, "load low after raw loads");

        // table mode again after raw mode
        table_load(2'd0, 5'd31);
        cycle(1'b1, 1'b1, 8'hff, 2'd3, 5'd0, 8'hff, "raw load of ff in band 3");
        table_load(2'd2, 5'd0);

        // reset in mid cycle clears both magnitude codes at once, and holds over a load
        table_load(2'd1, 5'd9);
        cycle(1'b1, 1'b1, 8'h77, 2'd0, 5'd0, 8'h77, "raw load of 77 before reset");
        @(negedge clk);
        #SETTLE;
        rst_n = 1'b0;
        load = 1'b1;
        raw_mode = 1'b1;
        raw_state = 8'hff;
        #(PERIOD / 10);
        applied = 8'h00;
        expect_state(applied, "reset in mid cycle");
        checks++;
        if (state[6:4] !== 3'd0 || state[2:0] !== 3'd0) begin
            failures++;
            $display("fail at %0t ns: reset left magnitude codes %0d and %0d", $realtime, state[6:4], state[2:0]);
        end
        @(posedge clk);
        #SETTLE;
        expect_state(applied, "reset held over a raw load");
        @(negedge clk);
        rst_n = 1'b1;
        load = 1'b0;
        table_load(2'd2, 5'd12);

        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
