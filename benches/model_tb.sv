// Column model and pointer logic on the model comparison pattern, printing every read.

`timescale 1ns / 1ps

module model_tb;

    parameter PARAMETERS = "";

    localparam realtime PERIOD      = 25.0;
    localparam realtime FIRST_RISE  = 5.0;
    localparam realtime LOGIC_DELAY = 2.5;     // CLKL behind CLK, as in the drivers
    localparam realtime RESET_END   = 30.0;
    localparam realtime INPUT_STEP  = 0.005;   // 0.07 mV on the steepest edge

    logic        clk = 1'b0;
    logic        clkl;
    logic        rst_n = 1'b0;
    logic        trigger = 1'b0;
    logic [4:0]  latency = '0;
    logic        three_cell = 1'b0;
    logic [31:0] wsel;
    logic [31:0] wsel_n;
    logic [31:0] rsel_n;
    logic        xfer;
    logic        valid;
    logic        error;
    logic [4:0]  read_address;
    real         inp = 0.2;
    real         inn = 0.2;
    real         vout;
    logic [4:0]  vout_cell;
    int          reads = 0;
    int          errors = 0;

    `include "model_comparison.svh"

    function automatic real crrc(input realtime x);
        return x > 0.0 ? x / SHAPER_TAU * $exp(1.0 - x / SHAPER_TAU) : 0.0;
    endfunction

    kursa_pointer pointer (
        .clk          (clkl),
        .rst_n        (rst_n),
        .trigger      (trigger),
        .latency      (latency),
        .three_cell   (three_cell),
        .wsel         (wsel),
        .wsel_n       (wsel_n),
        .rsel_n       (rsel_n),
        .xfer         (xfer),
        .valid        (valid),
        .error        (error),
        .read_address (read_address)
    );

    kursa_column #(.PARAMETERS(PARAMETERS)) column (
        .clk       (clk),
        .wsel      (wsel),
        .rsel_n    (rsel_n),
        .xfer      (xfer),
        .inp       (inp),
        .inn       (inn),
        .vout      (vout),
        .vout_cell (vout_cell)
    );

    // CLOCKS
    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    assign #(LOGIC_DELAY) clkl = clk;

    // SHAPER
    initial
        forever begin
            inp = 0.2 + shaper($realtime) / 2.0;
            inn = 0.2 - shaper($realtime) / 2.0;
            #(INPUT_STEP);
        end

    // READS AT THE STROBE
    always @(negedge clk)
        if (xfer === 1'b1 && rsel_n !== '1) begin
            #0.1;
            $display("read %0d %0d %.6f", reads, vout_cell, 1000.0 * vout);
            reads++;
        end

    always @(posedge error)
        errors++;

    initial begin
        #(RESET_END) rst_n = 1'b1;
    end

    initial begin
        play_triggers;
        #(PATTERN_STOP - $realtime);
        $display("reads = %0d", reads);
        $display("logic_errors = %0d", errors);
        $finish;
    end

endmodule
