// Real-number model of the KURSA column: write path, held cells and read transfer.

`timescale 1ns / 1ps

module kursa_column #(
    parameter PARAMETERS = ""   // "name value" lines from the model bench's block runs
) (
    input  logic        clk,           // CLK: a cell is sampled on its rising edge
    input  logic [31:0] wsel,
    input  logic [31:0] rsel_n,
    input  logic        xfer,
    input  real         inp,           // shaper output, V
    input  real         inn,
    output real         vout,          // OUTP - OUTN at the end of the last transfer, V
    output logic [4:0]  vout_cell      // the cell that vout came from
);

    localparam int CELLS = 32;

    // TRANSFER, FROM THE BLOCK RUNS
    // vout = gain * v + cubic * v^3 + pedestal[cell], with v the sampled input
    // difference after its droop. The write path delays the input by write_delay_ns,
    // so a cell holds the input of that much before the CLK rise that samples it.
    real gain          = 1.0;
    real cubic         = 0.0;          // V/V^3
    real write_delay   = 0.0;          // ns
    real droop_offset  = 0.0;          // V/us at zero input
    real droop_slope   = 0.0;          // 1/us
    real pedestal [CELLS];             // V, read of a zero sample

    // CELL STATE
    real     held    [CELLS];          // sampled input difference, V
    realtime written [CELLS];
    bit      full    [CELLS];

    // WRITE PATH
    real delayed_input;

    always @(inp or inn)
        delayed_input <= #(write_delay) (inp - inn);

    initial begin
        for (int i = 0; i < CELLS; i++) begin
            pedestal[i] = 0.0;
            held[i]     = 0.0;
            written[i]  = 0.0;
            full[i]     = 1'b0;
        end
        vout      = 0.0;
        vout_cell = '0;
        delayed_input = 0.0;
        if (PARAMETERS != "")
            load(PARAMETERS);
    end

    // SAMPLING
    // The selected cell opens its bottom plate on the rising edge. The drivers
    // select exactly one cell; any other pattern writes nothing.
    always @(posedge clk) begin
        if ($countones(wsel) == 1 && !$isunknown(wsel)) begin
            held[index(wsel)]    = delayed_input;
            written[index(wsel)] = $realtime;
            full[index(wsel)]    = 1'b1;
        end
    end

    // TRANSFER
    // A read runs through the period in which XFER is high and ends with the next
    // stage's strobe on the falling edge. The charge leaves the cell, so a second
    // read of it gives the pedestal alone.
    always @(negedge clk) begin
        int  selected;
        real sample;
        if (xfer === 1'b1 && $countones(~rsel_n) == 1 && !$isunknown(rsel_n)) begin
            selected  = index(~rsel_n);
            sample    = full[selected] ? drooped(held[selected], ($realtime - written[selected]) / 1000.0) : 0.0;
            vout      = gain * sample + cubic * sample ** 3 + pedestal[selected];
            vout_cell = 5'(selected);
            full[selected] = 1'b0;
        end
    end

    // HOLD
    function automatic real drooped(input real sample, input real hold_us);
        return sample + (droop_offset + droop_slope * sample) * hold_us;
    endfunction

    function automatic int index(input logic [31:0] one_hot);
        for (int i = 0; i < CELLS; i++)
            if (one_hot[i])
                return i;
        return 0;
    endfunction

    // PARAMETER FILE
    // An unknown name or an unreadable line stops the run, so a model never runs
    // on defaults that the block runs did not give.
    task automatic load(input string path);
        int    file;
        int    number;
        int    seen;
        string line;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kursa_column: cannot open %s", path);
        seen = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[0] != "#" && line != "\n") begin
                if ($sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "kursa_column: unreadable line in %s: %s", path, line);
                seen++;
                if (name == "gain")
                    gain = value;
                else if (name == "cubic")
                    cubic = value;
                else if (name == "write_delay_ns")
                    write_delay = value;
                else if (name == "droop_offset_v_per_us")
                    droop_offset = value;
                else if (name == "droop_slope_per_us")
                    droop_slope = value;
                else if ($sscanf(name, "pedestal_%d", number) == 1 && number >= 0 && number < CELLS)
                    pedestal[number] = value;
                else
                    $fatal(1, "kursa_column: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);
        if (seen != 5 + CELLS)
            $fatal(1, "kursa_column: %s gives %0d parameters, not %0d", path, seen, 5 + CELLS);
    endtask

endmodule
