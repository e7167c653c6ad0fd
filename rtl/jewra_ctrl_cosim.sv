// ============================================================================
// jewra_ctrl_cosim.sv
// Sequencer wrapper for ngspice d_cosim with Icarus
// ============================================================================

`timescale 1ns / 1ps

// Bit k of each bus is index k of the d_cosim instance's own input or output
// list, because the Icarus shim takes the leftmost bit of a port first.
//
//   in_bus        0 clk, 1 rst_n, 2 req, 3 we, 4-7 addr[0:3], 8-23 din[0:15],
//                 24 en
//   out_bus_low   0 ready, 1 valid, 2-19 wl_on[0:17], 20-31 rsl_on[0:11]
//   out_bus_high  32-37 rsl_on[12:17], 38 rd, 39 wr, 40 se, 41-56 wdata[0:15]
//
// The outputs are split in two because the shim carries at most 32 bits per
// port and leaves a wider port at 0.

module jewra_ctrl_cosim (
    input  logic [0:24]  in_bus,
    output logic [0:31]  out_bus_low,
    output logic [32:56] out_bus_high
);

    logic        ready, valid, rd, wr, se;
    logic [17:0] wl_on, rsl_on;
    logic [15:0] wdata;
    logic [3:0]  addr;
    logic [15:0] din;

    // ------------------------------------------------------------------------
    // Bus unpacking
    // ------------------------------------------------------------------------
    for (genvar i = 0; i < 4; i++) begin : g_addr
        assign addr[i] = in_bus[4 + i];
    end

    for (genvar i = 0; i < 16; i++) begin : g_din
        assign din[i] = in_bus[8 + i];
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    jewra_ctrl ctrl (
        .clk    (in_bus[0]),
        .rst_n  (in_bus[1]),
        .en     (in_bus[24]),
        .req    (in_bus[2]),
        .we     (in_bus[3]),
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

    // ------------------------------------------------------------------------
    // Bus packing
    // ------------------------------------------------------------------------
    logic [0:56] out_bus;

    assign out_bus[0] = ready;
    assign out_bus[1] = valid;

    for (genvar i = 0; i < 18; i++) begin : g_rows
        assign out_bus[2 + i]  = wl_on[i];
        assign out_bus[20 + i] = rsl_on[i];
    end

    assign out_bus[38] = rd;
    assign out_bus[39] = wr;
    assign out_bus[40] = se;

    for (genvar i = 0; i < 16; i++) begin : g_wdata
        assign out_bus[41 + i] = wdata[i];
    end

    assign out_bus_low  = out_bus[0:31];
    assign out_bus_high = out_bus[32:56];

endmodule
