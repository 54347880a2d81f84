// Self-checking testbench of kursa_pointer with a model of the cell array.

`timescale 1ns / 1ps

module kursa_pointer_tb;

    localparam int CELLS = 32;
    localparam int DEPTH = 4;
    localparam int ANY   = -1;  // random triggers carry no expectation of their own

    logic        clk = 1'b0;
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

    // ARRAY MODEL
    int sample;                 // stamp given at the next rising edge
    int cell_stamp [CELLS];
    bit cell_full  [CELLS];
    bit cell_held  [CELLS];

    // EXPECTED READS
    int read_stamp [1024];
    int read_cell  [1024];
    bit read_last  [1024];
    int read_head;
    int read_tail;
    int queued;                 // accepted triggers whose last transfer has not started
    int reading;                // cell in transfer, or -1
    bit expect_xfer;

    // CASE RESULTS
    string case_name;
    int    failures;
    int    checks;
    int    accepted;
    int    refused;
    int    reads;
    int    total_failed;
    bit    watching;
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

    // EDGE MONITORS
    // Write-side outputs may move only at a rising edge and read-side outputs
    // only at a falling edge.
    always @(wsel or wsel_n or error)
        if (watching && $realtime != last_rise)
            fail("write-side output changed away from a rising edge");

    always @(rsel_n or valid or xfer or read_address)
        if (watching && $realtime != last_fall)
            fail("read-side output changed away from a falling edge");

    // ONE CLOCK PERIOD
    // Inputs are applied 1.5 ns before the rising edge and checks are made
    // 1 ns after each edge.
    task automatic cycle(input bit trig, input int lat, input bit three, input int expect_accept);
        int  write_cell;
        int  next_cell;
        int  want_cell [3];
        int  count;
        bit  ok;

        trigger    = trig;
        latency    = 5'(lat);
        three_cell = three;
        #1.5;

        // sampled cell and trigger decision
        write_cell = one_hot_index(wsel);
        check(write_cell >= 0, $sformatf("wsel not one-hot (%h)", wsel));
        check(wsel_n === ~wsel, "wsel_n is not the complement of wsel");
        if (write_cell >= 0) begin
            check(!cell_held[write_cell], $sformatf("reserved cell %0d overwritten", write_cell));
            cell_stamp[write_cell] = sample;
            cell_full[write_cell]  = 1'b1;
        end

        ok = 1'b0;
        if (trig) begin
            count = three ? 3 : 1;
            ok = queued < DEPTH;
            for (int k = 0; k < count; k++) begin
                want_cell[k] = find_sample(sample - lat + k);
                if (want_cell[k] < 0 || cell_held[want_cell[k]])
                    ok = 1'b0;
            end
            if (ok) begin
                for (int k = 0; k < count; k++) begin
                    cell_held[want_cell[k]] = 1'b1;
                    read_stamp[read_tail % 1024] = sample - lat + k;
                    read_cell[read_tail % 1024]  = want_cell[k];
                    read_last[read_tail % 1024]  = (k == count - 1);
                    read_tail++;
                end
                queued++;
                accepted++;
            end else begin
                refused++;
            end
            if (expect_accept != ANY)
                check(ok == expect_accept, $sformatf("case expects %0d but the array model gives %0d (latency %0d, 3-cell %0b)",
                      expect_accept, ok, lat, three));
        end

        next_cell = write_cell;
        for (int step = CELLS - 1; step >= 1; step--)
            if (write_cell >= 0 && !cell_held[(write_cell + step) % CELLS])
                next_cell = (write_cell + step) % CELLS;

        last_rise = $realtime;
        clk = 1'b1;
        #1;
        check(error === (trig && !ok), $sformatf("error is %b with trigger %0b and acceptance %0b (latency %0d, 3-cell %0b)",
              error, trig, ok, lat, three));
        if (next_cell >= 0)
            check(wsel === 32'(1) << next_cell, $sformatf("write pointer at %0d, expected %0d", one_hot_index(wsel), next_cell));
        sample++;
        #11.5;

        // transfer start or end
        last_fall = $realtime;
        clk = 1'b0;
        expect_xfer = !expect_xfer;
        #1;
        check(xfer === expect_xfer, "xfer did not toggle");
        if (expect_xfer && read_head != read_tail) begin
            int index = read_head % 1024;
            check(valid === 1'b1, "no read although one is due");
            check(read_address === 5'(read_cell[index]), $sformatf("read of cell %0d, expected cell %0d", read_address, read_cell[index]));
            check(rsel_n === ~(32'(1) << read_address), "rsel_n does not match read_address");
            check(cell_full[read_address] && cell_stamp[read_address] == read_stamp[index],
                  $sformatf("cell %0d does not hold sample %0d", read_address, read_stamp[index]));
            reading = read_address;
            if (read_last[index])
                queued--;
            read_head++;
            reads++;
        end else begin
            check(valid === 1'b0, "valid without a due read");
            check(rsel_n === '1, "rsel_n asserted without a read");
            if (!expect_xfer && reading >= 0) begin
                cell_full[reading] = 1'b0;
                cell_held[reading] = 1'b0;
                reading = -1;
            end
        end
        #10;
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) cycle(1'b0, 0, 1'b0, ANY);
    endtask

    task automatic pulse(input int lat, input bit three, input int expect_accept);
        cycle(1'b1, lat, three, expect_accept);
    endtask

    // CASE FRAME
    task automatic start_case(input string name);
        case_name = name;
        failures  = 0;
        checks    = 0;
        accepted  = 0;
        refused   = 0;
        reads     = 0;
        watching  = 1'b0;
        trigger   = 1'b0;
        rst_n     = 1'b0;
        repeat (2) begin
            #12.5 clk = 1'b1;
            #12.5 clk = 1'b0;
        end
        #10;
        rst_n = 1'b1;
        sample      = 0;
        read_head   = 0;
        read_tail   = 0;
        queued      = 0;
        reading     = -1;
        expect_xfer = 1'b0;
        for (int i = 0; i < CELLS; i++) begin
            cell_stamp[i] = 0;
            cell_full[i]  = 1'b0;
            cell_held[i]  = 1'b0;
        end
        check(wsel === 32'd1 && rsel_n === '1 && xfer === 1'b0 && valid === 1'b0 && error === 1'b0,
              "outputs not at their reset values");
        watching = 1'b1;
    endtask

    task automatic end_case;
        int limit = 64;
        while (read_head != read_tail && limit > 0) begin
            idle(1);
            limit--;
        end
        idle(2);
        check(read_head == read_tail, "queued reads never came out");
        watching = 1'b0;
        if (failures > 0)
            total_failed++;
        $display("CASE %s %s (%0d checks, %0d failed, %0d accepted, %0d refused, %0d reads)",
                 case_name, failures > 0 ? "FAIL" : "PASS", checks, failures, accepted, refused, reads);
    endtask

    // CASES
    integer seed;

    initial begin
        total_failed = 0;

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

        for (int lat = 29; lat <= 31; lat++) begin
            start_case($sformatf("latency_%0d", lat));
            idle(40);
            pulse(lat, 1'b0, 1);
            end_case;
        end

        start_case("latency_29_three_cell");
        idle(40);
        pulse(29, 1'b1, 1);
        end_case;

        // The read of a latency-30 sample comes after the write pointer has
        // reached its cell, so the cell is skipped and the ring is one short
        // for the next 32 clocks.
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

        start_case("full_queue_single_cell");
        idle(40);
        repeat (8)
            pulse(10, 1'b0, 1);
        pulse(10, 1'b0, 0);
        pulse(10, 1'b0, 1);
        end_case;

        start_case("random_mixed");
        seed = 1;
        idle(40);
        repeat (4000) begin
            if ($unsigned($random(seed)) % 100 < 20)
                pulse($unsigned($random(seed)) % 32, $random(seed) & 1, ANY);
            else
                idle(1);
        end
        end_case;

        start_case("random_long_latency");
        seed = 7;
        idle(40);
        repeat (4000) begin
            if ($unsigned($random(seed)) % 100 < 25)
                pulse(18 + $unsigned($random(seed)) % 14, $random(seed) & 1, ANY);
            else
                idle(1);
        end
        end_case;

        $display("DONE %0d failed", total_failed);
        $finish;
    end

endmodule
