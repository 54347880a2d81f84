// Write pointer, trigger queue and read sequencer of the KURSA pipeline column.

`timescale 1ns / 100ps

module kursa_pointer #(
    // A 3-cell read takes 6 clocks, so four queued triggers drain in 24 clocks.
    // They hold at most 13 cells, because the last cell of the trigger in
    // transfer is still held when a fourth new one is accepted, leaving a write
    // ring of 19. The queue pointers need a power of two.
    parameter int QUEUE_DEPTH = 4,
    parameter int STAMP_BITS  = 7   // held samples span under 60 clocks, so 7 bits never alias
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trigger,
    input  logic [4:0]  latency,
    input  logic        three_cell,
    output logic [31:0] wsel,
    output logic [31:0] wsel_n,
    output logic [31:0] rsel_n,
    output logic        xfer,
    output logic        valid,
    output logic        error,
    output logic [4:0]  read_address
);

    localparam int CELLS      = 32;
    localparam int QUEUE_BITS = $clog2(QUEUE_DEPTH);

    // CELL STATE (rising edge)
    logic [4:0]            write_cell;
    logic [STAMP_BITS-1:0] sample_count;
    logic [STAMP_BITS-1:0] stamp [CELLS];
    logic [CELLS-1:0]      holding;
    logic [CELLS-1:0]      reserved;

    // QUEUE
    logic [4:0]          entry_cell [QUEUE_DEPTH][3];
    logic                entry_three [QUEUE_DEPTH];
    logic [QUEUE_BITS:0] queue_write;  // rising edge
    logic [QUEUE_BITS:0] queue_read;   // falling edge

    // READ SIDE (falling edge)
    logic [1:0]       entry_part;
    logic [CELLS-1:0] release_mask;

    // STATE SEEN AT THIS EDGE
    logic [STAMP_BITS-1:0] stamp_now [CELLS];
    logic [CELLS-1:0]      holding_now;
    logic [CELLS-1:0]      reserved_now;

    always_comb begin
        for (int i = 0; i < CELLS; i++)
            stamp_now[i] = (i == write_cell) ? sample_count : stamp[i];
        holding_now  = (holding & ~release_mask) | (CELLS'(1) << write_cell);
        reserved_now = reserved & ~release_mask;
    end

    // TRIGGER CHECK
    logic [STAMP_BITS-1:0] wanted [3];
    logic [CELLS-1:0]      match [3];
    logic [4:0]            match_cell [3];
    logic [2:0]            intact;
    logic                  queue_room;
    logic                  accept;
    logic [CELLS-1:0]      new_reserved;

    always_comb begin
        for (int k = 0; k < 3; k++) begin
            wanted[k]     = sample_count - STAMP_BITS'(latency) + STAMP_BITS'(k);
            match[k]      = '0;
            match_cell[k] = '0;
            for (int i = 0; i < CELLS; i++) begin
                if (holding_now[i] && stamp_now[i] == wanted[k]) begin
                    match[k][i]   = 1'b1;
                    match_cell[k] = match_cell[k] | 5'(i);
                end
            end
            intact[k] = |(match[k] & ~reserved_now);
        end
    end

    assign queue_room = (queue_write - queue_read) < (QUEUE_BITS + 1)'(QUEUE_DEPTH);
    assign accept     = trigger && queue_room && (three_cell ? &intact : intact[0]);

    assign new_reserved = !accept    ? '0
                        : three_cell ? match[0] | match[1] | match[2]
                        :              match[0];

    // NEXT WRITE CELL
    logic [CELLS-1:0] reserved_next;
    logic [4:0]       next_cell;

    always_comb begin
        reserved_next = reserved_now | new_reserved;
        next_cell     = write_cell;
        for (int step = CELLS - 1; step >= 1; step--)
            if (!reserved_next[5'(write_cell + 5'(step))])
                next_cell = 5'(write_cell + 5'(step));
    end

    // WRITE SIDE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_cell   <= '0;
            sample_count <= '0;
            holding      <= '0;
            reserved     <= '0;
            error        <= 1'b0;
            queue_write  <= '0;
            for (int i = 0; i < CELLS; i++)
                stamp[i] <= '0;
            for (int q = 0; q < QUEUE_DEPTH; q++) begin
                entry_three[q] <= 1'b0;
                for (int k = 0; k < 3; k++)
                    entry_cell[q][k] <= '0;
            end
        end else begin
            stamp[write_cell] <= sample_count;
            sample_count      <= sample_count + 1'b1;
            holding           <= holding_now;
            reserved          <= reserved_next;
            write_cell        <= next_cell;
            error             <= trigger && !accept;

            if (accept) begin
                entry_three[queue_write[QUEUE_BITS-1:0]] <= three_cell;
                for (int k = 0; k < 3; k++)
                    entry_cell[queue_write[QUEUE_BITS-1:0]][k] <= match_cell[k];
                queue_write <= queue_write + 1'b1;
            end
        end
    end

    // WRITE SELECTS
    // Each select comes straight from its own flop, one-hot with write_cell, because the
    // drivers want it settled within their blanking window, about 1.8 ns after the edge at tt;
    // decoded from write_cell it took 2.5 ns at tt and 4.0 ns at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wsel   <= 32'd1;
            wsel_n <= ~32'd1;
        end else begin
            wsel   <= 32'(CELLS'(1) << next_cell);
            wsel_n <= ~32'(CELLS'(1) << next_cell);
        end
    end

    // READ SEQUENCER
    logic [QUEUE_BITS-1:0] head;
    logic                  queue_empty;
    logic [4:0]            head_cell;
    logic                  head_last;

    assign head        = queue_read[QUEUE_BITS-1:0];
    assign queue_empty = queue_write == queue_read;
    assign head_cell   = entry_cell[head][entry_part];
    assign head_last   = !entry_three[head] || entry_part == 2'd2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            xfer         <= 1'b0;
            valid        <= 1'b0;
            rsel_n       <= '1;
            read_address <= '0;
            release_mask <= '0;
            entry_part   <= '0;
            queue_read   <= '0;
        end else begin
            xfer <= !xfer;

            if (!xfer) begin
                release_mask <= '0;
                if (!queue_empty) begin
                    valid        <= 1'b1;
                    rsel_n       <= ~(32'(1) << head_cell);
                    read_address <= head_cell;
                    if (head_last) begin
                        entry_part <= '0;
                        queue_read <= queue_read + 1'b1;
                    end else begin
                        entry_part <= entry_part + 1'b1;
                    end
                end
            end else begin
                // The cell is released for one rising edge, at which its
                // holding and reserved flags are cleared.
                release_mask <= valid ? ~rsel_n : '0;
                valid        <= 1'b0;
                rsel_n       <= '1;
            end
        end
    end

endmodule
