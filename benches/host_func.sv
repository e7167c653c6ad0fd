// ============================================================================
// host_func.sv
// Bench host for the function benches: writes, reads, counts
// ============================================================================
`timescale 1ps/1ps

module host_func #(
    parameter int WORDS = 16
) (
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
    output logic [9:0]  bits_ok
);

    typedef enum logic [2:0] {RESET, WAIT_READY, WRITE, READ, DRAIN, FINISHED} phase_t;

    phase_t      phase;
    int          cycle;
    int          pass;
    int          issued;
    int          checked;
    logic [15:0] expected [WORDS];

    // Rows exercised: all 16, or four at both ends of the array
    function automatic logic [3:0] row_of(input int index);
        if (WORDS == 16) return 4'(index);
        case (index)
            0:       return 4'd0;
            1:       return 4'd1;
            2:       return 4'd14;
            default: return 4'd15;
        endcase
    endfunction

    // Checkerboard over rows and columns, then its inverse
    function automatic logic [15:0] pattern(input int index, input int pass_index);
        logic [3:0]  row;
        logic [15:0] word;
        row  = row_of(index);
        word = row[0] ? 16'h5555 : 16'haaaa;
        return (pass_index % 2 == 1) ? ~word : word;
    endfunction

    // Bits read back equal to those written; x or z never counts
    function automatic int matching(input logic [15:0] read, input logic [15:0] written);
        int count = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (read[bit_index] === written[bit_index]) count++;
        return count;
    endfunction

    initial begin
        rst_n   = 1'b0;
        req     = 1'b0;
        we      = 1'b0;
        addr    = 4'd0;
        din     = 16'd0;
        done    = 1'b0;
        bits_ok = 10'd0;
        phase   = RESET;
        cycle   = 0;
        pass    = 0;
        issued  = 0;
        checked = 0;
    end

    // Requests move on the falling edge, half a cycle from the sequencer's
    // edge. Host outputs set on the rising edge, the sequencer's own edge,
    // did not reach the bench through the d_cosim shim.
    always @(negedge clk) begin
        cycle <= cycle + 1;
        if (phase == RESET && cycle == 4) rst_n <= 1'b1;

        req  <= (phase == WRITE || phase == READ);
        we   <= (phase == WRITE);
        addr <= row_of(issued);
        din  <= (phase == WRITE) ? pattern(issued, pass) : 16'd0;
        done <= (phase == FINISHED);
    end

    // Acceptance is req and ready together at a rising edge
    always @(posedge clk) begin
        case (phase)
            RESET:      if (rst_n) phase <= WAIT_READY;
            WAIT_READY: if (ready) phase <= WRITE;
            WRITE: if (req && we && ready) begin
                expected[issued] <= din;
                issued <= (issued == WORDS - 1) ? 0 : issued + 1;
                if (issued == WORDS - 1) phase <= READ;
            end
            READ: if (req && !we && ready) begin
                issued <= (issued == WORDS - 1) ? 0 : issued + 1;
                if (issued == WORDS - 1) phase <= DRAIN;
            end
            DRAIN: if (checked == WORDS * (pass + 1)) begin
                pass  <= pass + 1;
                phase <= (pass == 1) ? FINISHED : WRITE;

                // The deck's figure, printed once with the last read counted
                if (pass == 1) $display("bits_ok = %0d", bits_ok);
            end
            default: ;
        endcase

        if (valid && checked < WORDS * (pass + 1)) begin
            $display("host: read %0d gave %h, expected %h", checked, dout, expected[checked % WORDS]);
            bits_ok <= bits_ok + 10'(matching(dout, expected[checked % WORDS]));
            checked <= checked + 1;
        end
    end
endmodule

// ----------------------------------------------------------------------------
// d_cosim wrapper, MSB first
// ----------------------------------------------------------------------------
// The Icarus shim carries at most 32 bits a port, so the output vector is
// split in two ports that keep one bit order.
module host_func_cosim (
    input  logic [18:0] in_vec,
    output logic [33:16] out_vec_high,
    output logic [15:0]  out_vec_low
);
    logic [33:0] out_vec;

    assign out_vec_high = out_vec[33:16];
    assign out_vec_low  = out_vec[15:0];

    host_func #(.WORDS(`HOST_WORDS)) host (
        .clk     (in_vec[18]),
        .ready   (in_vec[17]),
        .valid   (in_vec[16]),
        .dout    (in_vec[15:0]),
        .rst_n   (out_vec[33]),
        .req     (out_vec[32]),
        .we      (out_vec[31]),
        .addr    (out_vec[30:27]),
        .din     (out_vec[26:11]),
        .done    (out_vec[10]),
        .bits_ok (out_vec[9:0])
    );
endmodule
