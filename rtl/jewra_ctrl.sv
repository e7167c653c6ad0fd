// ============================================================================
// jewra_ctrl.sv
// Read and write sequencer of the JEWRA macro
// ============================================================================

`timescale 1ns / 1ps

// The slow corner leaves about 1 ns of gates per cycle, so the sequencer is a
// one-hot shift chain. Every start is decided a cycle ahead into a start_*
// flip-flop, and a request is acted on in the cycle after it is taken.

module jewra_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        ready,
    output logic        valid,
    output logic [17:0] wl_on,
    output logic [17:0] rsl_on,
    output logic        rd,
    output logic        wr,
    output logic        se,
    output logic [15:0] wdata
);

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------
    // en comes from the power-good and resets the sequencer like rst_n, at
    // once and without a clock. Its release passes the same two stages.
    //
    // reset_n reaches the other flip-flops as a two-cycle path. This holds
    // because running stays low for the first cycle after release, and in
    // that cycle every register loads its own reset value.
    //
    // waiting_n is reset_n again in inverted form, so that synthesis keeps it
    // apart and running is fed without going through the reset tree.
    logic enabled_n;
    logic reset_meta, reset_n, waiting_n, running;

    assign enabled_n = rst_n & en;

    always_ff @(posedge clk or negedge enabled_n) begin
        if (!enabled_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
            running    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
            running    <= ~waiting_n;
        end
    end

    always_ff @(posedge clk or negedge enabled_n) begin
        if (!enabled_n)
            waiting_n <= 1'b1;
        else
            waiting_n <= ~reset_meta;
    end

    // ------------------------------------------------------------------------
    // Request capture
    // ------------------------------------------------------------------------
    // The address is kept predecoded into two one-hot nibbles so that a row
    // select is one three-input gate away from a flip-flop.
    logic [3:0]  addr_low, addr_high;
    logic [15:0] data;
    logic        taken, ready_copy;

    assign taken = req & ready_copy;

    always_ff @(posedge clk) begin
        if (ready) begin
            addr_low  <= 4'b0001 << addr[1:0];
            addr_high <= 4'b0001 << addr[3:2];
            data      <= din;
        end
    end

    logic [15:0] addr_row;

    for (genvar r = 0; r < 16; r++) begin : g_decode
        assign addr_row[r] = addr_low[r % 4] & addr_high[r / 4];
    end

    // ------------------------------------------------------------------------
    // Sequence state
    // ------------------------------------------------------------------------
    logic idle;
    logic write0, write1, write2, write3, write4, write5;
    logic entry0, entry1, entry2, entry3;
    logic access0, access1, access2;
    logic read_idle;

    logic start_write, start_boot_p, start_boot_ap, start_any_write;
    logic start_read, start_access;
    logic write_pending, boot_p_due, boot_ap_due;
    logic next_write, next_boot_p, next_boot_ap;

    assign next_write   = (idle & taken & we) | (read_idle & write_pending);
    assign next_boot_p  = running & boot_p_due & ~start_boot_p;
    assign next_boot_ap = write5 & boot_ap_due;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            idle          <= 1'b1;
            write0        <= 1'b0;
            write1        <= 1'b0;
            write2        <= 1'b0;
            write3        <= 1'b0;
            write4        <= 1'b0;
            write5        <= 1'b0;
            entry0        <= 1'b0;
            entry1        <= 1'b0;
            entry2        <= 1'b0;
            entry3        <= 1'b0;
            access0       <= 1'b0;
            access1       <= 1'b0;
            access2       <= 1'b0;
            read_idle     <= 1'b0;
            start_boot_p    <= 1'b0;
            start_boot_ap   <= 1'b0;
            start_any_write <= 1'b0;
            start_read    <= 1'b0;
            write_pending <= 1'b0;
            boot_p_due    <= 1'b1;
            boot_ap_due   <= 1'b1;
        end else begin
            // State chain
            idle      <= (idle & ~start_any_write & ~start_read) | write5 | read_idle;
            write0    <= start_any_write;
            write1    <= write0;
            write2    <= write1;
            write3    <= write2;
            write4    <= write3;
            write5    <= write4;
            entry0    <= start_read;
            entry1    <= entry0;
            entry2    <= entry1;
            entry3    <= entry2;
            access0   <= start_access;
            access1   <= access0;
            access2   <= access1;
            read_idle <= access2 & ~start_access;

            // Starts, a cycle ahead
            start_boot_p    <= next_boot_p;
            start_boot_ap   <= next_boot_ap;
            start_any_write <= next_write | next_boot_p | next_boot_ap;
            start_read      <= idle & taken & ~we;

            // A write taken during an access waits for read mode to close
            write_pending <= (access1 & taken & we) | (write_pending & ~read_idle);
            boot_p_due    <= boot_p_due & ~start_boot_p;
            boot_ap_due   <= boot_ap_due & ~write5;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The reference rows' enables rise a cycle after rd and fall a cycle
    // before it, because a row driver whose enable is high while rd is low
    // drives its word line to VDDH. closing marks the last access cycle.
    logic row_hold, access_hold, reference_hold, closing;
    logic next_ready;

    assign closing        = access2 & ~start_access;
    assign row_hold       = ~(write5 | access2);
    assign access_hold    = ~access2;
    assign reference_hold = ~(write5 | closing);
    assign next_ready     = access0 | (idle & ready & ~req) | (write5 & ~boot_ap_due)
                          | (read_idle & ~write_pending);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready  <= 1'b0;
            valid  <= 1'b0;
            wl_on  <= '0;
            rsl_on <= '0;
            rd     <= 1'b0;
            wr     <= 1'b0;
            se     <= 1'b0;
        end else begin
            ready <= next_ready;
            valid <= access2;
            rd    <= start_read | (rd & ~read_idle);
            wr    <= write0 | (wr & ~write4);
            se    <= access1;

            wl_on[15:0]  <= ({16{start_write | start_access}} & addr_row)
                          | (wl_on[15:0] & {16{row_hold}});
            rsl_on[15:0] <= ({16{start_access}} & addr_row)
                          | (rsl_on[15:0] & {16{access_hold}});

            wl_on[16]  <= entry0 | start_boot_p  | (wl_on[16] & reference_hold);
            wl_on[17]  <= entry0 | start_boot_ap | (wl_on[17] & reference_hold);
            rsl_on[16] <= start_access | (rsl_on[16] & access_hold);
            rsl_on[17] <= start_access | (rsl_on[17] & access_hold);
        end
    end

    // ready_copy is ready again, and these three flip-flops have no reset,
    // because a flip-flop with reset is about 0.3 ns slower at the slow
    // corner. The first clock edge while reset_n is low loads ready_copy with
    // 0, the second one loads the starts with 0, and reset_n rises only after
    // two such edges.
    always_ff @(posedge clk) begin
        ready_copy   <= next_ready;
        start_write  <= next_write;
        start_access <= entry2 | (access1 & taken & ~we);
    end

    // wdata has a synchronous reset and holds its value between writes
    always_ff @(posedge clk) begin
        if (!reset_n)
            wdata <= '0;
        else if (start_any_write)
            wdata <= (data & {16{~start_boot_p}}) | {16{start_boot_ap}};
    end

endmodule
