// ============================================================================
// jewra_ctrl_tb.sv
// Self-checking random testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module jewra_ctrl_tb;

    localparam int CYCLES       = 40000;
    localparam int REPORT_LIMIT = 20;

    // ------------------------------------------------------------------------
    // Clock and host signals
    // ------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic        req;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;

    always #1.25 clk = ~clk;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------
    logic        ready, valid, rd, wr, se;
    logic [17:0] wl_on, rsl_on;
    logic [15:0] wdata;

    logic        model_ready, model_valid, model_rd, model_wr, model_se;
    logic [17:0] model_wl_on, model_rsl_on;
    logic [15:0] model_wdata;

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

    jewra_ctrl_model model (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .din    (din),
        .ready  (model_ready),
        .valid  (model_valid),
        .wl_on  (model_wl_on),
        .rsl_on (model_rsl_on),
        .rd     (model_rd),
        .wr     (model_wr),
        .se     (model_se),
        .wdata  (model_wdata)
    );

    // ------------------------------------------------------------------------
    // Checks, every cycle
    // ------------------------------------------------------------------------
    int failures = 0;
    int order_failures = 0;
    int read_mode_entries = 0;
    int host_phase = 0;

    int          running_cycles = 0;
    logic        previous_rd = 1'b0;
    logic [17:0] previous_wl_on = '0;

    task automatic compare(input string name, input logic [17:0] actual,
                           input logic [17:0] expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("%0t ns: %s is %h, expected %h", $time, name, actual, expected);
        end
    endtask

    always @(negedge clk) begin
        compare("ready",  18'(ready),  18'(model_ready));
        compare("valid",  18'(valid),  18'(model_valid));
        compare("wl_on",  wl_on,       model_wl_on);
        compare("rsl_on", rsl_on,      model_rsl_on);
        compare("rd",     18'(rd),     18'(model_rd));
        compare("wr",     18'(wr),     18'(model_wr));
        compare("se",     18'(se),     18'(model_se));
        compare("wdata",  18'(wdata),  18'(model_wdata));

        // Host traffic must never reach the reference rows
        if (host_phase && wr === 1'b1 && wl_on[17:16] !== 2'b00) begin
            failures++;
            $display("%0t ns: host write reached a reference row", $time);
        end

        // rd never changes while a row is enabled, in the cycle before the
        // edge or after it. Cycles with a reset or a low en are left out,
        // because both clear rd and the row enables at once, and the macro
        // gates the row enables with en itself.
        if (running_cycles >= 2 && rst_n === 1'b1 && en === 1'b1 && rd !== previous_rd
            && (wl_on !== '0 || previous_wl_on !== '0)) begin
            failures++;
            order_failures++;
            if (order_failures <= REPORT_LIMIT)
                $display("%0t ns: rd changed while wl_on was %h, then %h", $time,
                         previous_wl_on, wl_on);
        end
        if (running_cycles >= 2 && rst_n === 1'b1 && en === 1'b1
            && rd === 1'b1 && previous_rd === 1'b0)
            read_mode_entries++;

        previous_rd    = rd;
        previous_wl_on = wl_on;
        running_cycles = (rst_n === 1'b1 && en === 1'b1) ? running_cycles + 1 : 0;
    end

    // host_phase marks cycles after ready first rises following a reset or
    // a drop of en
    always @(posedge clk or negedge rst_n or negedge en) begin
        if (!rst_n || !en)
            host_phase <= 0;
        else if (ready)
            host_phase <= 1;
    end

    // ------------------------------------------------------------------------
    // Random host
    // ------------------------------------------------------------------------
    int seed = 1;
    int request_percent;
    int write_percent;

    function automatic int chance(input int range);
        chance = $unsigned($random(seed)) % range;
    endfunction

    int power_drops = 0;

    initial begin
        void'($value$plusargs("seed=%d", seed));

        en    = 1'b0;
        rst_n = 1'b0;
        req   = 1'b0;
        we    = 1'b0;
        addr  = '0;
        din   = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        en = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);

            // Traffic mix changes every 200 cycles
            if (cycle % 200 == 0) begin
                request_percent = 10 + chance(90);
                write_percent   = chance(60);
            end

            req  = chance(100) < request_percent;
            we   = chance(100) < write_percent;
            addr = chance(16);
            din  = chance(65536);

            // Reset in the middle of traffic, now and then
            if (chance(4000) == 0) begin
                #0.4 rst_n = 1'b0;
                repeat (1 + chance(3)) @(negedge clk);
                rst_n = 1'b1;
            end

            // Power-good drops in the middle of traffic, now and then, and
            // comes back at any phase of the clock
            if (chance(3000) == 0) begin
                power_drops++;
                #0.4 en = 1'b0;
                repeat (1 + chance(4)) @(negedge clk);
                #(0.1 * chance(24)) en = 1'b1;
            end
        end

        // ------------------------------------------------------------------------
        // Coverage
        // ------------------------------------------------------------------------
        $display("writes from standby       %0d", model.writes_from_standby);
        $display("writes after an access    %0d", model.writes_after_access);
        $display("reads from standby        %0d", model.reads_from_standby);
        $display("back-to-back reads        %0d", model.reads_back_to_back);
        $display("read mode exits           %0d", model.read_mode_exits);
        $display("start-up sequences        %0d", model.startups);
        $display("read mode entries         %0d", read_mode_entries);
        $display("power-good drops          %0d", power_drops);

        if (model.writes_from_standby == 0 || model.writes_after_access == 0
            || model.reads_from_standby == 0 || model.reads_back_to_back == 0
            || model.read_mode_exits == 0 || model.startups < 2
            || read_mode_entries == 0 || power_drops == 0) begin
            failures++;
            $display("coverage hole: a sequence above never ran");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
