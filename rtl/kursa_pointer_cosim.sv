// Top of kursa_pointer for ngspice d_cosim on Icarus.

`timescale 100ps / 100ps

// The shim reports an error whenever ngspice backs up by more than one time unit after a
// rejected step, which it does by a few ps. A 100 ps unit keeps those back-ups silent and
// still places every output well inside the drivers' blanking windows.

// The ivlng shim maps each port onto the SPICE vectors from its leftmost bit,
// so the ranges ascend and SPICE bit k of a port is index k here. No port may
// be wider than 32 bits, because the shim moves one VPI word per port.
module kursa_pointer_cosim (
    input  logic [0:8]  in_bits,       // in[0:8]
    output logic [0:31] wsel_bits,     // out[0:31]
    output logic [0:31] wsel_n_bits,   // out[32:63]
    output logic [0:31] rsel_n_bits,   // out[64:95]
    output logic [0:7]  status_bits    // out[96:103]
);

    logic [31:0] wsel;
    logic [31:0] wsel_n;
    logic [31:0] rsel_n;
    logic [4:0]  latency;
    logic [4:0]  read_address;
    logic        xfer;
    logic        valid;
    logic        error;

    always_comb begin
        for (int i = 0; i < 5; i++)
            latency[i] = in_bits[4 + i];
    end

    kursa_pointer pointer (
        .clk          (in_bits[0]),
        .rst_n        (in_bits[1]),
        .trigger      (in_bits[2]),
        .three_cell   (in_bits[3]),
        .latency      (latency),
        .wsel         (wsel),
        .wsel_n       (wsel_n),
        .rsel_n       (rsel_n),
        .xfer         (xfer),
        .valid        (valid),
        .error        (error),
        .read_address (read_address)
    );

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            wsel_bits[i]   = wsel[i];
            wsel_n_bits[i] = wsel_n[i];
            rsel_n_bits[i] = rsel_n[i];
        end
        status_bits[0] = xfer;
        status_bits[1] = valid;
        status_bits[2] = error;
        for (int i = 0; i < 5; i++)
            status_bits[3 + i] = read_address[i];
    end

endmodule
