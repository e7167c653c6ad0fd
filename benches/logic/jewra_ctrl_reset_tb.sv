// ============================================================================
// jewra_ctrl_reset_tb.sv
// Sequencer outputs after reset and while en is low
// ============================================================================

`timescale 1ns / 1ps

module jewra_ctrl_reset_tb;

    localparam int OUTPUT_BITS = 57;
    localparam int AFTER_RESET = 40;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        en;
    logic        req;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;

    logic        ready, valid, rd, wr, se;
    logic [17:0] wl_on, rsl_on;
    logic [15:0] wdata;

    always #1.25 if (clock_on) clk = ~clk;

    jewra_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .din    (din),
        .ready  (ready),
        .valid  (valid),
        .wl_on  (wl_on),
        .rsl_on (rsl_on),
        .rd     (rd),
        .wr     (wr),
        .se     (se),
        .wdata  (wdata)
    );

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    logic [40:0]            active;
    int                     violations;

    assign outputs = {ready, valid, wl_on, rsl_on, rd, wr, se, wdata};
    assign active  = {ready, valid, wl_on, rsl_on, rd, wr, se};

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown_bits[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
    endfunction

    // Every output but wdata must read 0 while en is low, with or without a
    // clock. wdata only reaches the macro through a write, which wr blocks.
    task automatic check_disabled(input string where);
        if (active !== '0) begin
            violations++;
            $display("%0t: outputs %h active while en is low (%s)", $realtime, active, where);
        end
    endtask

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            unknown |= unknown_bits(outputs);
            if (en === 1'b0) check_disabled("clocked");
        end
    endtask

    // The internal reset may not rise before the second rising edge after en
    // rises, and no output may move before it
    task automatic release_en(input realtime phase);
        logic [OUTPUT_BITS-1:0] held;
        @(posedge clk);
        #(phase) en = 1'b1;
        held = outputs;
        repeat (2) begin
            if (dut.reset_n !== 1'b0) begin
                violations++;
                $display("%0t: the internal reset rose before two clock edges", $realtime);
            end
            @(posedge clk);
            #0.1;
            if (outputs !== held || ready !== 1'b0) begin
                violations++;
                $display("%0t: outputs moved before the release was synchronised", $realtime);
            end
        end
    endtask

    task automatic wait_ready;
        sample(AFTER_RESET);
        if (ready !== 1'b1) begin
            $display("reset test void: ready did not rise after the start-up writes");
            $fatal(1);
        end
    endtask

    // The address and data stay unknown while no request is made, to catch
    // any path from them into an output.
    initial begin
        rst_n      = 1'b1;
        en         = 1'b1;
        req        = 1'b0;
        we         = 1'bx;
        addr       = 'x;
        din        = 'x;
        unknown    = '0;
        violations = 0;

        // ------------------------------------------------------------------------
        // Unknown start
        // ------------------------------------------------------------------------
        // Power-good falls before any clock edge, because Icarus would
        // otherwise settle some x registers through case defaults and hide a
        // register left out of reset.
        #0.5;
        if (unknown_bits(outputs) != {OUTPUT_BITS{1'b1}}) begin
            $display("reset test void: some outputs were known before reset");
            $fatal(1);
        end

        // ------------------------------------------------------------------------
        // Power-up: en low with no clock, then with the clock
        // ------------------------------------------------------------------------
        en = 1'b0;
        #0.1 check_disabled("no clock at power-up");
        #5   check_disabled("no clock at power-up");

        clock_on = 1'b1;
        sample(4);
        release_en(0.3);
        wait_ready();

        // ------------------------------------------------------------------------
        // en falls in the middle of a write
        // ------------------------------------------------------------------------
        @(negedge clk);
        req  = 1'b1;
        we   = 1'b1;
        addr = 4'd5;
        din  = 16'h5a5a;
        @(negedge clk);
        req  = 1'b0;
        we   = 1'bx;
        addr = 'x;
        din  = 'x;

        fork : wait_write
            wait (wr === 1'b1);
            begin
                repeat (10) @(posedge clk);
                $display("reset test void: the write never started");
                $fatal(1);
            end
        join_any
        disable wait_write;

        // Between edges, then with the clock stopped
        #0.6 en = 1'b0;
        #0.1 check_disabled("mid-write, between edges");
        @(negedge clk);
        clock_on = 1'b0;
        #10  check_disabled("mid-write, clock stopped");
        clock_on = 1'b1;
        sample(3);
        release_en(1.0);
        wait_ready();

        // ------------------------------------------------------------------------
        // rst_n, as before
        // ------------------------------------------------------------------------
        rst_n = 1'b0;
        sample(2);
        rst_n = 1'b1;
        wait_ready();

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("enable_violations = %0d", violations);
        $finish;
    end

endmodule
