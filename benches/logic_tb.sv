// Self-checking bench of the pointer logic driving the column model.

`timescale 1ns / 1ps

module logic_tb;

    localparam int      CELLS       = 32;
    localparam int      DEPTH       = 4;
    localparam int      ANY         = -1;      // random triggers carry no expectation of their own
    localparam int      RING        = 1024;
    localparam realtime LOGIC_DELAY = 2.5;     // CLKL behind CLK, as in the drivers
    localparam real     COMMON_MODE = 0.2;
    localparam int      LEVELS      = 60000;   // distinct sample values
    localparam real     STEP        = 1e-5;    // V between neighbouring values
    localparam real     TOLERANCE   = 1e-6;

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
    real         inp = COMMON_MODE;
    real         inn = COMMON_MODE;
    real         vout;
    logic [4:0]  vout_cell;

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

    kursa_column column (
        .clk       (clk),
        .wsel      (wsel),
        .rsel_n    (rsel_n),
        .xfer      (xfer),
        .inp       (inp),
        .inn       (inn),
        .vout      (vout),
        .vout_cell (vout_cell)
    );

    assign #(LOGIC_DELAY) clkl = clk;

    // SAMPLE VALUES
    // Neighbouring clocks get values far apart, and no value is zero, so a
    // read of an emptied cell, which gives the pedestal alone, never passes.
    longint base;               // value index of sample 0 of this case

    function automatic real level(input int stamp);
        longint index = base + stamp;
        return (real'((index * 7919) % LEVELS) - (LEVELS - 1) / 2.0) * STEP;
    endfunction

    // ARRAY REFERENCE
    int sample;                 // stamp of the logic edge to come
    int cell_stamp [CELLS];
    bit cell_full  [CELLS];
    bit cell_held  [CELLS];

    // EXPECTED READS
    int read_stamp [RING];
    int read_cell  [RING];
    bit read_last  [RING];
    int read_head;
    int read_tail;
    int queued;                 // accepted triggers whose last transfer has not started
    int reading;                // index of the read in transfer, or -1
    bit expect_xfer;
    real last_vout;
    int  last_vout_cell;

    // CASE RESULTS
    string   case_name;
    int      failures;
    int      checks;
    int      clocks;
    int      triggers;
    int      accepted;
    int      refused;
    bit      accepted_pair [32][2];   // latency and mode
    bit      refused_pair  [32][2];
    int      reads;
    int      most_held;
    int      cases;
    int      failed_cases;
    int      total_failures;
    longint  total_checks;
    bit      watching;
    realtime last_rise;
    realtime last_fall;

    task automatic fail(input string what);
        failures++;
        if (failures <= 5)
            $display("  %s at %0.1f ns, sample %0d: %s", case_name, $realtime, sample, what);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok)
            fail(what);
    endtask

    function automatic int one_hot_index(input logic [31:0] value);
        if ($isunknown(value) || $countones(value) != 1)
            return -1;
        for (int i = 0; i < CELLS; i++)
            if (value[i])
                return i;
        return -1;
    endfunction

    function automatic int find_sample(input int stamp);
        for (int i = 0; i < CELLS; i++)
            if (cell_full[i] && cell_stamp[i] == stamp)
                return i;
        return -1;
    endfunction

    function automatic int held_count;
        int count = 0;
        for (int i = 0; i < CELLS; i++)
            count += cell_held[i];
        return count;
    endfunction

    // EDGE MONITORS
    always @(posedge clkl)
        last_rise = $realtime;

    always @(negedge clkl)
        last_fall = $realtime;

    always @(wsel or wsel_n or error)
        if (watching && $realtime != last_rise)
            fail("write-side output changed away from a rising CLKL edge");

    always @(rsel_n or valid or xfer or read_address)
        if (watching && $realtime != last_fall)
            fail("read-side output changed away from a falling CLKL edge");

    // TRIGGER REFERENCE
    task automatic decide(input bit three, input int lag, input int expect_accept, output bit ok);
        int count;
        int want_cell [3];

        triggers++;
        count = three ? 3 : 1;
        ok = queued < DEPTH;
        for (int k = 0; k < count; k++) begin
            want_cell[k] = find_sample(sample - lag + k);
            if (want_cell[k] < 0 || cell_held[want_cell[k]])
                ok = 1'b0;
        end

        if (ok) begin
            for (int k = 0; k < count; k++) begin
                cell_held[want_cell[k]] = 1'b1;
                read_stamp[read_tail % RING] = sample - lag + k;
                read_cell[read_tail % RING]  = want_cell[k];
                read_last[read_tail % RING]  = (k == count - 1);
                read_tail++;
            end
            queued++;
            accepted++;
            accepted_pair[lag][three] = 1'b1;
        end else begin
            refused++;
            refused_pair[lag][three] = 1'b1;
        end

        if (expect_accept != ANY)
            check(ok == expect_accept, $sformatf("case expects %0d but the reference gives %0d (latency %0d, 3-cell %0b)",
                  expect_accept, ok, lag, three));
    endtask

    // ONE CLOCK PERIOD
    // The period starts 7.5 ns before the CLK rise, where the inputs change.
    // Checks come 1 ns after each CLKL edge, and 0.1 ns after the CLK fall
    // that ends a read, when the model has set vout.
    task automatic cycle(input bit triggered, input int lag, input bit three, input int expect_accept);
        int write_cell;
        int next_cell;
        bit ok;

        // inputs
        clocks++;
        trigger    = triggered;
        latency    = 5'(lag);
        three_cell = three;
        inp        = COMMON_MODE + level(sample) / 2.0;
        inn        = COMMON_MODE - level(sample) / 2.0;
        #7.5;

        // sampling edge
        write_cell = one_hot_index(wsel);
        check(write_cell >= 0, $sformatf("wsel not one-hot (%h)", wsel));
        check(wsel_n === ~wsel, "wsel_n is not the complement of wsel");
        if (write_cell >= 0) begin
            check(!cell_held[write_cell], $sformatf("reserved cell %0d overwritten", write_cell));
            cell_stamp[write_cell] = sample;
            cell_full[write_cell]  = 1'b1;
        end
        clk = 1'b1;

        // trigger and write pointer
        ok = 1'b0;
        if (triggered)
            decide(three, lag, expect_accept, ok);
        if (held_count() > most_held)
            most_held = held_count();

        next_cell = write_cell;
        for (int step = CELLS - 1; step >= 1; step--)
            if (write_cell >= 0 && !cell_held[(write_cell + step) % CELLS])
                next_cell = (write_cell + step) % CELLS;

        #(LOGIC_DELAY + 1.0);
        check(error === (triggered && !ok), $sformatf("error is %b with trigger %0b and acceptance %0b (latency %0d, 3-cell %0b)",
              error, triggered, ok, lag, three));
        if (next_cell >= 0)
            check(wsel === 32'(1) << next_cell, $sformatf("write pointer at %0d, expected %0d", one_hot_index(wsel), next_cell));
        sample++;
        #9.0;

        // end of a transfer
        clk = 1'b0;
        #0.1;
        check(xfer === expect_xfer, "xfer changed before the CLKL edge");
        if (reading >= 0) begin
            int index = reading % RING;
            check(vout_cell === 5'(read_cell[index]), $sformatf("model read cell %0d, expected cell %0d", vout_cell, read_cell[index]));
            check(vout >= level(read_stamp[index]) - TOLERANCE && vout <= level(read_stamp[index]) + TOLERANCE,
                  $sformatf("cell %0d read %.6f V, sample %0d was %.6f V", vout_cell, vout, read_stamp[index], level(read_stamp[index])));
            cell_full[read_cell[index]] = 1'b0;
            cell_held[read_cell[index]] = 1'b0;
            reading = -1;
            reads++;
        end else begin
            check(vout == last_vout && vout_cell === 5'(last_vout_cell), $sformatf("model read cell %0d without a due read", vout_cell));
        end
        last_vout      = vout;
        last_vout_cell = vout_cell;
        #2.4;

        // start of a transfer
        expect_xfer = !expect_xfer;
        #1.0;
        check(xfer === expect_xfer, "xfer did not toggle");
        if (expect_xfer && read_head != read_tail) begin
            int index = read_head % RING;
            check(valid === 1'b1, "no read although one is due");
            check(read_address === 5'(read_cell[index]), $sformatf("read of cell %0d, expected cell %0d", read_address, read_cell[index]));
            check(rsel_n === ~(32'(1) << read_address), "rsel_n does not match read_address");
            check(cell_full[read_cell[index]] && cell_stamp[read_cell[index]] == read_stamp[index],
                  $sformatf("cell %0d no longer holds sample %0d", read_cell[index], read_stamp[index]));
            reading = read_head;
            if (read_last[index])
                queued--;
            read_head++;
        end else begin
            check(valid === 1'b0, "valid without a due read");
            check(rsel_n === '1, "rsel_n asserted without a due read");
        end
        #1.5;
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(1'b0, 0, 1'b0, ANY);
    endtask

    task automatic pulse(input int lag, input bit three, input int expect_accept);
        cycle(1'b1, lag, three, expect_accept);
    endtask

    // CASE FRAME
    // Reset is asserted and released 2.5 ns after a falling CLKL edge, so the
    // first edge after it is rising edge 0 and the next one starts a transfer.
    // Reads still queued at the reset are dropped with it.
    task automatic reset_pointer;
        watching = 1'b0;
        trigger  = 1'b0;
        rst_n    = 1'b0;
        repeat (2) begin
            #7.5  clk = 1'b1;
            #12.5 clk = 1'b0;
            #5.0;
        end

        rst_n          = 1'b1;
        base          += 1000;
        sample         = 0;
        read_head      = 0;
        read_tail      = 0;
        queued         = 0;
        reading        = -1;
        expect_xfer    = 1'b0;
        last_vout      = vout;
        last_vout_cell = vout_cell;
        for (int i = 0; i < CELLS; i++) begin
            cell_stamp[i] = 0;
            cell_full[i]  = 1'b0;
            cell_held[i]  = 1'b0;
        end
        check(wsel === 32'd1 && rsel_n === '1 && xfer === 1'b0 && valid === 1'b0 && error === 1'b0 && read_address === '0,
              "outputs not at their reset values");
        watching = 1'b1;
    endtask

    task automatic start_case(input string name);
        case_name = name;
        failures  = 0;
        checks    = 0;
        clocks    = 0;
        triggers  = 0;
        accepted  = 0;
        refused   = 0;
        reads     = 0;
        most_held = 0;
        for (int lag = 0; lag < 32; lag++)
            for (int mode = 0; mode < 2; mode++) begin
                accepted_pair[lag][mode] = 1'b0;
                refused_pair[lag][mode]  = 1'b0;
            end
        reset_pointer;
    endtask

    task automatic end_case;
        int limit = 64;
        while ((read_head != read_tail || reading >= 0) && limit > 0) begin
            idle(1);
            limit--;
        end
        idle(2);
        check(read_head == read_tail && reading < 0, "queued reads never came out");
        watching = 1'b0;
        cases++;
        if (failures > 0)
            failed_cases++;
        total_failures += failures;
        total_checks   += checks;
        $display("CASE %s %s (%0d checks, %0d failed, %0d clocks, %0d triggers, %0d accepted, %0d refused, %0d reads, at most %0d cells held)",
                 case_name, failures > 0 ? "FAIL" : "PASS", checks, failures, clocks, triggers, accepted, refused, reads, most_held);
    endtask

    // RANDOM STREAM
    // The stream runs in stretches of 64 to 256 clocks, each with its own
    // trigger rate, latency range and mode mix, so that the queue runs full,
    // skips shorten the write ring and quiet stretches let it recover.
    integer seed;

    task automatic random_stream(input int length, input int least_triggers);
        int left = 0;
        int rate;                   // percent of clocks
        int shortest;
        int longest;
        int mode;
        bit three;

        for (int n = 0; least_triggers > 0 ? triggers < least_triggers : n < length; n++) begin
            if (left == 0) begin
                left = 64 + $unsigned($random(seed)) % 193;
                case ($unsigned($random(seed)) % 4)
                    0: rate = 3;
                    1: rate = 15;
                    2: rate = 40;
                    default: rate = 100;
                endcase
                case ($unsigned($random(seed)) % 4)
                    0, 1: begin shortest = 0;  longest = 31; end
                    2:    begin shortest = 20; longest = 31; end
                    default: begin shortest = 0; longest = 8; end
                endcase
                mode = $unsigned($random(seed)) % 4;   // single, 3-cell, mixed, mixed
            end
            left--;

            if ($unsigned($random(seed)) % 100 < rate) begin
                three = mode == 0 ? 1'b0 : mode == 1 ? 1'b1 : $random(seed) & 1;
                pulse(shortest + $unsigned($random(seed)) % (longest - shortest + 1), three, ANY);
            end else begin
                idle(1);
            end
        end
    endtask

    // Latencies 0 and 1 can never be accepted in 3-cell mode, as their later
    // samples are not taken yet.
    task automatic report_pairs;
        int accepted_count = 0;
        int refused_count  = 0;
        for (int lag = 0; lag < 32; lag++)
            for (int mode = 0; mode < 2; mode++) begin
                accepted_count += accepted_pair[lag][mode];
                refused_count  += refused_pair[lag][mode];
            end
        $display("PAIRS %s: accepted at %0d of 62 latency and mode pairs, refused at %0d of 64",
                 case_name, accepted_count, refused_count);
    endtask

    // CASES
    int random_clocks;
    int random_triggers;
    int random_seed;

    initial begin
        if (!$value$plusargs("clocks=%d", random_clocks))
            random_clocks = 15000;
        if (!$value$plusargs("triggers=%d", random_triggers))
            random_triggers = 0;    // the stream runs for +clocks unless a trigger count is given
        if (!$value$plusargs("seed=%d", random_seed))
            random_seed = 1;
        base           = 0;
        cases          = 0;
        failed_cases   = 0;
        total_failures = 0;
        total_checks   = 0;
        last_rise      = 0.0;
        last_fall      = 0.0;

        start_case("first_clock_latency_0");
        pulse(0, 1'b0, 1);
        end_case;

        start_case("first_clock_latency_3");
        pulse(3, 1'b0, 0);
        end_case;

        start_case("first_clock_three_cell");
        pulse(2, 1'b1, 0);
        end_case;

        start_case("early_latency_past_reset");
        idle(5);
        pulse(5, 1'b0, 1);
        idle(3);
        pulse(12, 1'b0, 0);
        end_case;

        // Reset cuts the second read's transfer short, with four reads queued
        // behind it.
        start_case("reset_with_reads_pending");
        idle(40);
        pulse(10, 1'b1, 1);
        pulse(6, 1'b1, 1);
        idle(1);
        reset_pointer;
        idle(3);
        pulse(5, 1'b0, 0);
        pulse(3, 1'b1, 1);
        end_case;

        start_case("latency_0");
        idle(40);
        pulse(0, 1'b0, 1);
        end_case;

        start_case("latency_1");
        idle(40);
        pulse(1, 1'b0, 1);
        idle(6);
        pulse(1, 1'b1, 0);
        idle(6);
        pulse(0, 1'b1, 0);
        end_case;

        start_case("latency_2_three_cell");
        idle(40);
        pulse(2, 1'b1, 1);
        end_case;

        for (int lag = 29; lag <= 31; lag++) begin
            start_case($sformatf("latency_%0d", lag));
            idle(40);
            pulse(lag, 1'b0, 1);
            end_case;
        end

        start_case("latency_29_three_cell");
        idle(40);
        pulse(29, 1'b1, 1);
        end_case;

        // The latency-30 cell is read after the write pointer has come round
        // to it, so it is skipped and the ring is one short for 32 clocks.
        start_case("latency_31_after_latency_30");
        idle(40);
        pulse(30, 1'b0, 1);
        idle(8);
        pulse(31, 1'b0, 0);
        idle(32);
        pulse(31, 1'b0, 1);
        end_case;

        // Reserved cells just ahead of the write pointer are skipped, so the
        // ring is four cells short and samples 28 to 31 clocks old are gone.
        start_case("latency_29_30_31_after_skips");
        idle(40);
        pulse(28, 1'b1, 1);
        pulse(24, 1'b1, 1);
        idle(10);
        pulse(31, 1'b0, 0);
        pulse(30, 1'b0, 0);
        pulse(29, 1'b0, 0);
        pulse(27, 1'b0, 1);
        end_case;

        start_case("back_to_back_single");
        idle(40);
        pulse(10, 1'b0, 1);
        pulse(10, 1'b0, 1);
        pulse(10, 1'b0, 1);
        pulse(10, 1'b0, 1);
        end_case;

        start_case("back_to_back_three_cell");
        idle(40);
        pulse(10, 1'b1, 1);
        idle(2);
        pulse(10, 1'b1, 1);
        idle(2);
        pulse(10, 1'b1, 1);
        end_case;

        start_case("overlapping_three_cell");
        idle(40);
        pulse(10, 1'b1, 1);
        pulse(10, 1'b1, 0);
        pulse(10, 1'b1, 0);
        pulse(10, 1'b1, 1);
        end_case;

        start_case("overlap_after_transfer");
        idle(40);
        pulse(10, 1'b1, 1);
        idle(9);
        pulse(20, 1'b1, 0);
        pulse(19, 1'b0, 0);
        end_case;

        start_case("full_queue");
        idle(40);
        pulse(20, 1'b1, 1);
        pulse(18, 1'b1, 1);
        pulse(16, 1'b1, 1);
        pulse(14, 1'b1, 1);
        pulse(12, 1'b1, 0);
        idle(1);
        pulse(13, 1'b1, 1);
        end_case;

        // The head entry leaves the queue when its last transfer starts, so the
        // trigger at the next rising edge is taken while that cell is still in
        // transfer, and 13 cells are held.
        start_case("full_queue_refill");
        idle(40);
        pulse(20, 1'b1, 1);
        pulse(18, 1'b1, 1);
        pulse(16, 1'b1, 1);
        pulse(14, 1'b1, 1);
        pulse(12, 1'b1, 0);
        pulse(13, 1'b1, 1);
        end_case;

        start_case("full_queue_single_cell");
        idle(40);
        repeat (8)
            pulse(10, 1'b0, 1);
        pulse(10, 1'b0, 0);
        pulse(10, 1'b0, 1);
        end_case;

        if (random_triggers > 0)
            start_case($sformatf("random_seed_%0d_triggers_%0d", random_seed, random_triggers));
        else
            start_case($sformatf("random_seed_%0d_clocks_%0d", random_seed, random_clocks));
        seed = random_seed;
        random_stream(random_clocks, random_triggers);
        end_case;
        report_pairs;

        $display("DONE %0d cases, %0d failed, %0d checks, %0d failed checks", cases, failed_cases, total_checks, total_failures);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
