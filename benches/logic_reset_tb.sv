// Reset test of the pointer logic that releases reset from every input state.

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int STATES = 256;    // trigger, 3-cell, latency and the clock level at release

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

    kursa_pointer pointer (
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

    logic [103:0] outputs;
    logic [103:0] unknown_seen = '0;
    int           samples = 0;
    int           releases = 0;
    int           bad_releases = 0;
    logic [103:0] seen_before;
    bit           watching = 1'b0;
    integer       seed = 3;

    assign outputs = {wsel, wsel_n, rsel_n, xfer, valid, error, read_address};

    task automatic sample_outputs;
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_seen[i] = 1'b1;
    endtask

    task automatic random_inputs;
        trigger    = ($unsigned($random(seed)) % 100) < 40;
        latency    = 5'($random(seed));
        three_cell = $random(seed) & 1;
    endtask

    // CLOCK AND SAMPLING
    always #12.5 clk = !clk;

    always @(clk)
        if (watching)
            #1 sample_outputs;

    initial begin
        // power-up with unknown inputs
        #3 rst_n = 1'b0;
        #1 sample_outputs;
        watching = 1'b1;
        repeat (3) @(negedge clk);

        for (int state = 0; state < STATES; state++) begin
            seen_before = unknown_seen;

            // traffic up to the reset
            @(negedge clk) #5 random_inputs;
            repeat ($unsigned($random(seed)) % 16) begin
                @(negedge clk) #5 random_inputs;
            end

            // Reset is asserted anywhere in the period, so that it may cut a
            // transfer or a write short.
            @(negedge clk) #(1 + $unsigned($random(seed)) % 24);
            rst_n = 1'b0;
            #1 sample_outputs;

            // unknown inputs, then the state to release from
            @(negedge clk) #5;
            trigger    = 1'bx;
            latency    = 'x;
            three_cell = 1'bx;
            @(negedge clk) #5;
            trigger    = state[0];
            three_cell = state[1];
            latency    = state[6:2];

            // release 5 ns before a rising or a falling edge
            if (state[7])
                @(posedge clk);
            else
                @(negedge clk);
            #7.5 rst_n = 1'b1;
            #1 sample_outputs;
            releases++;

            // the state holds for two clocks, then traffic
            repeat (2) @(negedge clk);
            repeat (8) begin
                @(negedge clk) #5 random_inputs;
            end

            if (unknown_seen != seen_before) begin
                bad_releases++;
                if (bad_releases <= 5)
                    $display("  unknown output after release with trigger %b, 3-cell %b, latency %0d, clock %s",
                             state[0], state[1], state[6:2], state[7] ? "high" : "low");
            end
        end

        watching = 1'b0;
        $display("RESET %s (%0d samples, %0d releases, %0d with unknown outputs, %0d output bits ever unknown)",
                 unknown_seen == '0 ? "PASS" : "FAIL", samples, releases, bad_releases, $countones(unknown_seen));
        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
