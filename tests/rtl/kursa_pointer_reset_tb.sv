// Reset test of kursa_pointer that fails on any unknown output after reset.

`timescale 1ns / 1ps

module kursa_pointer_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        trigger;
    logic [4:0]  latency;
    logic        three_cell;
    logic [31:0] wsel;
    logic [31:0] wsel_n;
    logic [31:0] rsel_n;
    logic        xfer;
    logic        valid;
    logic        error;
    logic [4:0]  read_address;

    kursa_pointer dut (
        .clk          (clk),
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

    logic [106:0] outputs;
    logic [106:0] unknown_seen = '0;
    int           checks = 0;
    integer       seed = 3;

    assign outputs = {wsel, wsel_n, rsel_n, xfer, valid, error, read_address};

    task automatic sample_outputs;
        checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_seen[i] = 1'b1;
    endtask

    initial begin
        // inputs other than reset stay unknown through reset
        #3 rst_n = 1'b0;
        #1 sample_outputs;

        repeat (3) begin
            #12.5 clk = 1'b1;
            #1 sample_outputs;
            #11.5 clk = 1'b0;
            #1 sample_outputs;
        end

        trigger    = 1'b0;
        latency    = '0;
        three_cell = 1'b0;
        #5 rst_n = 1'b1;

        repeat (400) begin
            #5;
            trigger    = ($unsigned($random(seed)) % 100) < 20;
            latency    = 5'($random(seed));
            three_cell = $random(seed) & 1;
            #7.5 clk = 1'b1;
            #1 sample_outputs;
            #11.5 clk = 1'b0;
            #1 sample_outputs;
        end

        $display("RESET %s (%0d samples, %0d output bits ever unknown)",
                 unknown_seen == '0 ? "PASS" : "FAIL", checks, $countones(unknown_seen));
        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
