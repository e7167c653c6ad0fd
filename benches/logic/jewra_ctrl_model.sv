// ============================================================================
// jewra_ctrl_model.sv
// Cycle-by-cycle reference model of the sequencer
// ============================================================================

`timescale 1ns / 1ps

// The model walks through each operation as straight-line code, one call of
// step() per clock cycle. It shares no state encoding with the design.

module jewra_ctrl_model (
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

    localparam logic [17:0] REFERENCES = 18'h30000;
    localparam logic [17:0] NONE       = 18'h00000;

    // ------------------------------------------------------------------------
    // Coverage counters
    // ------------------------------------------------------------------------
    int writes_from_standby;
    int writes_after_access;
    int reads_from_standby;
    int reads_back_to_back;
    int read_mode_exits;
    int startups;

    // ------------------------------------------------------------------------
    // One clock cycle
    // ------------------------------------------------------------------------
    logic        taken, taken_we;
    logic [3:0]  taken_addr;
    logic [15:0] taken_din;
    logic        valid_due;

    task automatic step(input logic [17:0] lines, input logic [17:0] selects,
                        input logic read_mode, input logic write_pulse,
                        input logic sense, input logic can_take);
        ready     = can_take;
        valid     = valid_due;
        valid_due = 1'b0;
        wl_on     = lines;
        rsl_on    = selects;
        rd        = read_mode;
        wr        = write_pulse;
        se        = sense;

        @(posedge clk);
        taken      = req & can_take;
        taken_we   = we;
        taken_addr = addr;
        taken_din  = din;
    endtask

    task automatic quiet(input logic can_take);
        step(NONE, NONE, 1'b0, 1'b0, 1'b0, can_take);
    endtask

    // ------------------------------------------------------------------------
    // Write, six cycles
    // ------------------------------------------------------------------------
    task automatic write_row(input int row, input logic [15:0] word);
        logic [17:0] line;

        line  = 18'd1 << row;
        wdata = word;
        step(line, NONE, 1'b0, 1'b0, 1'b0, 1'b0);
        repeat (4) step(line, NONE, 1'b0, 1'b1, 1'b0, 1'b0);
        step(line, NONE, 1'b0, 1'b0, 1'b0, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Read mode, from entry to exit
    // ------------------------------------------------------------------------
    // Within read mode a request is taken only in access cycle 1. The
    // reference rows are enabled from the second entry cycle to the last
    // access cycle, so that rd never changes under an enabled row.
    task automatic read_mode(input int first_row);
        int          row;
        logic [17:0] lines;
        logic        next_taken, next_we;
        logic [3:0]  next_addr;
        logic [15:0] next_din;

        row = first_row;
        step(NONE, NONE, 1'b1, 1'b0, 1'b0, 1'b0);
        repeat (3) step(REFERENCES, NONE, 1'b1, 1'b0, 1'b0, 1'b0);

        forever begin
            lines = REFERENCES | (18'd1 << row);
            step(lines, lines, 1'b1, 1'b0, 1'b0, 1'b0);
            step(lines, lines, 1'b1, 1'b0, 1'b0, 1'b1);
            next_taken = taken;
            next_we    = taken_we;
            next_addr  = taken_addr;
            next_din   = taken_din;
            step(lines, lines, 1'b1, 1'b0, 1'b1, 1'b0);
            valid_due = 1'b1;

            if (next_taken && !next_we) begin
                reads_back_to_back++;
                row = next_addr;
            end else begin
                step(NONE, NONE, 1'b1, 1'b0, 1'b0, 1'b0);
                break;
            end
        end

        // Leaving read mode for a write takes one idle cycle
        if (next_taken) begin
            writes_after_access++;
            quiet(1'b0);
            write_row(next_addr, next_din);
        end else begin
            read_mode_exits++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence from reset
    // ------------------------------------------------------------------------
    initial begin
        writes_from_standby = 0;
        writes_after_access = 0;
        reads_from_standby  = 0;
        reads_back_to_back  = 0;
        read_mode_exits     = 0;
        startups            = 0;
    end

    always begin : operations
        logic        request_we;
        logic [3:0]  request_addr;
        logic [15:0] request_din;

        ready     = 1'b0;
        valid     = 1'b0;
        wl_on     = NONE;
        rsl_on    = NONE;
        rd        = 1'b0;
        wr        = 1'b0;
        se        = 1'b0;
        wdata     = '0;
        valid_due = 1'b0;

        // Release passes a two-stage synchronizer and one settling cycle
        wait (rst_n === 1'b1 && en === 1'b1);
        repeat (5) quiet(1'b0);

        write_row(16, 16'h0000);
        quiet(1'b0);
        write_row(17, 16'hffff);
        startups++;

        forever begin
            quiet(1'b1);
            if (taken) begin
                request_we   = taken_we;
                request_addr = taken_addr;
                request_din  = taken_din;
                quiet(1'b0);

                if (request_we) begin
                    writes_from_standby++;
                    write_row(request_addr, request_din);
                end else begin
                    reads_from_standby++;
                    read_mode(request_addr);
                end
            end
        end
    end

    // Reset and a low en clear the model at once, as they do the design's
    // registers
    always @(negedge rst_n) disable operations;
    always @(negedge en) disable operations;

endmodule
