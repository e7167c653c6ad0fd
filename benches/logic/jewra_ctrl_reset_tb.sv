// ============================================================================
// jewra_ctrl_reset_tb.sv
// Unknown-output count of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

module jewra_ctrl_reset_tb;

    localparam int OUTPUT_BITS  = 57;
    localparam int AFTER_RESET  = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        req;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;

    logic        ready, valid, rd, wr, se;
    logic [17:0] wl_on, rsl_on;
    logic [15:0] wdata;

    always #1.25 clk = ~clk;

    jewra_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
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

    assign outputs = {ready, valid, wl_on, rsl_on, rd, wr, se, wdata};

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown_bits[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
    endfunction

    // The address and data stay unknown throughout, to catch any path from
    // them into an output while no request is made.
    initial begin
        rst_n = 1'b1;
        req   = 1'b0;
        we    = 1'bx;
        addr  = 'x;
        din   = 'x;

        // ------------------------------------------------------------------------
        // Unknown start
        // ------------------------------------------------------------------------
        // Reset comes before the first clock edge, because Icarus would
        // otherwise settle some x registers through case defaults and hide a
        // register left out of reset.
        #0.5;
        if (unknown_bits(outputs) != {OUTPUT_BITS{1'b1}}) begin
            $display("reset test void: some outputs were known before reset");
            $fatal(1);
        end

        // ------------------------------------------------------------------------
        // Reset, then the start-up writes and idle
        // ------------------------------------------------------------------------
        rst_n   = 1'b0;
        unknown = '0;
        repeat (2) begin
            @(negedge clk);
            unknown |= unknown_bits(outputs);
        end

        rst_n = 1'b1;
        repeat (AFTER_RESET) begin
            @(negedge clk);
            unknown |= unknown_bits(outputs);
        end

        if (ready !== 1'b1) begin
            $display("reset test void: ready did not rise after the start-up writes");
            $fatal(1);
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
