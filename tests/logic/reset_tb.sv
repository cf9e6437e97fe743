// =============================================================================
// reset_tb.sv          control logic outputs known from reset onwards
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       fb      = 1'b0;
    logic       q2      = 1'b0;
    logic       iq_late = 1'b0;
    logic       cfg_we  = 1'b0;
    logic [2:0] cfg_addr  = 3'd4;
    logic [7:0] cfg_wdata = 8'd0;

    logic [7:0] cfg_rdata;
    logic       en;
    logic       div_rst;
    logic       hold;
    logic [3:0] band;
    logic [5:0] trim;
    logic [3:0] k;
    logic       cmp_clk;
    logic       lock;
    logic       lol;
    logic       cal_fail;

    atilt_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Reference and divider
    // -------------------------------------------------------------------------
    // The oscillator runs at exactly 16 times the reference, so counts are
    // exact at k = 0 and every state of the sequencer is reached.
    always #10 clk_ref = ~clk_ref;

    logic       osc = 1'b0;
    logic [3:0] divider = 4'd0;

    initial begin
        #0.3;
        forever #0.625 osc = ~osc;
    end

    always @(posedge osc) begin
        if (div_rst) begin
            divider <= 4'd0;
            fb      <= 1'b0;
            q2      <= 1'b0;
        end else begin
            divider <= divider + 1'b1;
            fb      <= divider[3];
            q2      <= divider[2];
        end
    end

    // Comparator answers from a fixed LFSR
    logic [7:0] lfsr = 8'h5a;

    always @(posedge cmp_clk) begin
        lfsr    <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        iq_late <= #1 lfsr[0];
    end

    // -------------------------------------------------------------------------
    // Output sampling
    // -------------------------------------------------------------------------
    int samples = 0;
    int unknown = 0;
    int locks   = 0;
    int enabled = 0;
    logic sampling = 1'b0;

    always @(clk_ref) begin
        if (sampling) begin
            samples++;
            if ($isunknown({cfg_rdata, en, div_rst, hold, band, trim, k, cmp_clk, lock, lol, cal_fail})) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output at %0.3f ns", $realtime);
            end
            if (lock && clk_ref)
                locks++;
            if (clk_ref && !rst_n && en !== 1'b0)
                enabled++;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic write(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        cfg_we    = 1'b1;
        cfg_addr  = address;
        cfg_wdata = data;
        @(negedge clk_ref);
        cfg_we    = 1'b0;
        cfg_addr  = 3'd4;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #1 sampling = 1'b1;
        repeat (10) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;

        // start-up to lock
        repeat (900) @(posedge clk_ref);

        // restart, ratio write and pause
        write(3'd3, 8'h80);
        repeat (100) @(posedge clk_ref);
        write(3'd0, 8'd3);
        repeat (50) @(posedge clk_ref);
        write(3'd3, 8'h04);
        repeat (50) @(posedge clk_ref);
        write(3'd3, 8'h00);
        write(3'd0, 8'd0);
        repeat (900) @(posedge clk_ref);

        // power-down and overrides
        write(3'd3, 8'h10);
        repeat (20) @(posedge clk_ref);
        write(3'd1, 8'd5);
        write(3'd2, 8'd17);
        write(3'd3, 8'h03);
        repeat (300) @(posedge clk_ref);
        write(3'd4, 8'h02);
        repeat (20) @(posedge clk_ref);

        // reset while running
        @(negedge clk_ref) rst_n = 1'b0;
        repeat (5) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (200) @(posedge clk_ref);

        $display("reset_samples = %0d", samples);
        $display("reset_lock_samples = %0d", locks);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_en_samples = %0d", enabled);
        $finish;
    end

endmodule
