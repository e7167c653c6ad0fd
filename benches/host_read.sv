// ============================================================================
// host_read.sv
// Bench host for the read and energy benches
// ============================================================================
`timescale 1ps/1ps

`ifndef HOST_ROW_P
`define HOST_ROW_P 0
`endif
`ifndef HOST_ROW_AP
`define HOST_ROW_AP 1
`endif

// One read, a pause long enough to leave read mode, then a burst that
// alternates the AP row and the P row.
module host_read (
    input  logic        clk,
    input  logic        ready,
    input  logic        valid,
    input  logic [15:0] dout,
    output logic        rst_n,
    output logic        req,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        done,
    output logic [3:0]  reads_ok
);
    localparam int BURST = 4;
    localparam int PAUSE = 8;

    typedef enum logic [2:0] {RESET, WAIT_READY, FIRST, PAUSING, BURSTING, DRAIN, FINISHED} phase_t;

    phase_t phase;
    int     cycle;
    int     pause;
    int     issued;
    int     checked;

    // Row of read k: the P row first, then the AP row, the P row, ...
    function automatic logic [3:0] row_of(input int index);
        return (index % 2 == 1) ? 4'(`HOST_ROW_AP) : 4'(`HOST_ROW_P);
    endfunction

    function automatic logic [15:0] word_of(input int index);
        return (index % 2 == 1) ? 16'hffff : 16'h0000;
    endfunction

    initial begin
        rst_n    = 1'b0;
        req      = 1'b0;
        we       = 1'b0;
        addr     = 4'd0;
        din      = 16'd0;
        done     = 1'b0;
        reads_ok = 4'd0;
        phase    = RESET;
        cycle    = 0;
        pause    = 0;
        issued   = 0;
        checked  = 0;
    end

    always @(negedge clk) begin
        cycle <= cycle + 1;
        if (phase == RESET && cycle == 4) rst_n <= 1'b1;

        req  <= (phase == FIRST || phase == BURSTING);
        we   <= 1'b0;
        addr <= row_of(issued);
        done <= (phase == FINISHED);
    end

    always @(posedge clk) begin
        case (phase)
            RESET:      if (rst_n) phase <= WAIT_READY;
            WAIT_READY: if (ready) phase <= FIRST;
            FIRST: if (req && ready) begin
                issued <= issued + 1;
                phase  <= PAUSING;
            end
            PAUSING: begin
                pause <= pause + 1;
                if (pause >= PAUSE && checked == 1) phase <= BURSTING;
            end
            BURSTING: if (req && ready) begin
                issued <= issued + 1;
                if (issued == BURST) phase <= DRAIN;
            end
            DRAIN: if (checked == BURST + 1) begin
                phase <= FINISHED;
                $display("reads_ok = %0d", reads_ok);
            end
            default: ;
        endcase

        if (valid && checked <= BURST) begin
            $display("host: read %0d gave %h, expected %h", checked, dout, word_of(checked));
            if (dout === word_of(checked)) reads_ok <= reads_ok + 4'd1;
            checked <= checked + 1;
        end
    end
endmodule

// ----------------------------------------------------------------------------
// d_cosim wrapper, MSB first
// ----------------------------------------------------------------------------
// The Icarus shim carries at most 32 bits a port, so the output vector is
// split in two ports that keep one bit order.
module host_read_cosim (
    input  logic [18:0] in_vec,
    output logic [33:16] out_vec_high,
    output logic [15:0]  out_vec_low
);
    logic [33:0] out_vec;

    assign out_vec_high = out_vec[33:16];
    assign out_vec_low  = out_vec[15:0];

    // Same layout as host_func_cosim, so both share one harness
    assign out_vec[9:4] = 6'd0;

    host_read host (
        .clk      (in_vec[18]),
        .ready    (in_vec[17]),
        .valid    (in_vec[16]),
        .dout     (in_vec[15:0]),
        .rst_n    (out_vec[33]),
        .req      (out_vec[32]),
        .we       (out_vec[31]),
        .addr     (out_vec[30:27]),
        .din      (out_vec[26:11]),
        .done     (out_vec[10]),
        .reads_ok (out_vec[3:0])
    );
endmodule
