// Write-read transfer of the column model over 601 input levels, with its INL.

`timescale 1ns / 1ps

module model_linearity_tb;

    parameter PARAMETERS = "";

    localparam int  LEVELS     = 601;
    localparam real FULL_SCALE = 0.3;          // V differential
    localparam real PERIOD     = 25.0;

    logic        clk = 1'b0;
    logic [31:0] wsel = '0;
    logic [31:0] rsel_n = '1;
    logic        xfer = 1'b0;
    real         inp = 0.2;
    real         inn = 0.2;
    real         vout;
    logic [4:0]  vout_cell;
    real         level [LEVELS];
    real         read  [LEVELS];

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

    // ONE LEVEL
    // The level is applied half a period ahead of its sampling edge, so the write-path delay
    // sees a settled input, and the cell is read in the next period, as a latency of one.
    task automatic write_and_read(input int number);
        int selected = number % 32;
        level[number] = -FULL_SCALE + 2.0 * FULL_SCALE * number / (LEVELS - 1);
        inp  = 0.2 + level[number] / 2.0;
        inn  = 0.2 - level[number] / 2.0;
        wsel = 32'(1) << selected;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #1.0;
        wsel   = '0;
        xfer   = 1'b1;
        rsel_n = ~(32'(1) << selected);
        #(PERIOD / 2 - 1.0) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #0.1;
        if (vout_cell != 5'(selected))
            $fatal(1, "read of cell %0d returned cell %0d", selected, vout_cell);
        read[number] = vout;
        xfer   = 1'b0;
        rsel_n = '1;
    endtask

    // BEST-FIT LINE AND INL
    initial begin
        real sum_x, sum_y, sum_xx, sum_xy, gain, offset, worst, error;
        for (int number = 0; number < LEVELS; number++)
            write_and_read(number);
        sum_x = 0.0;
        sum_y = 0.0;
        sum_xx = 0.0;
        sum_xy = 0.0;
        for (int number = 0; number < LEVELS; number++) begin
            sum_x  += level[number];
            sum_y  += read[number];
            sum_xx += level[number] * level[number];
            sum_xy += level[number] * read[number];
        end
        gain   = (LEVELS * sum_xy - sum_x * sum_y) / (LEVELS * sum_xx - sum_x * sum_x);
        offset = (sum_y - gain * sum_x) / LEVELS;
        worst  = 0.0;
        for (int number = 0; number < LEVELS; number++) begin
            error = read[number] - (gain * level[number] + offset);
            if (error < 0.0)
                error = -error;
            if (error > worst)
                worst = error;
            $display("level %.4f read %.6f", 1000.0 * level[number], 1000.0 * read[number]);
        end
        $display("levels = %0d", LEVELS);
        $display("gain = %.6f", gain);
        $display("offset_mv = %.4f", 1000.0 * offset);
        $display("inl_mv = %.4f", 1000.0 * worst);
        $finish;
    end

endmodule
