// ============================================================================
// bench_cosim.sv
// Sequencer and bench host in one Icarus process
// ============================================================================
`timescale 1ps/1ps

// Icarus runs once in an ngspice process, so the sequencer and the bench
// host share one d_cosim instance. They meet only through the analog nets
// of the bench, never inside this module.
module bench_cosim (
    input  logic [0:24]  ctrl_in,
    input  logic [18:0]  host_in,
    output logic [0:31]  ctrl_out_low,
    output logic [32:56] ctrl_out_high,
    output logic [33:16] host_out_high,
    output logic [15:0]  host_out_low
);
    jewra_ctrl_cosim ctrl (
        .in_bus       (ctrl_in),
        .out_bus_low  (ctrl_out_low),
        .out_bus_high (ctrl_out_high)
    );

    `HOST_MODULE host (
        .in_vec       (host_in),
        .out_vec_high (host_out_high),
        .out_vec_low  (host_out_low)
    );
endmodule
