// COEVA gain logic testbench

`timescale 1ns / 1ps

module coeva_gain_tb;

    localparam int TOP = 33;
    localparam int EARLIEST_BREAK = 3;
    localparam int LATEST_MAKE = 5;
    localparam int RANDOM_EVENTS = 2400;
    localparam int SEGMENTS = 6;
    localparam int QUEUE = 64;
    localparam int PRINTED_FAILURES = 20;
    localparam real TIME_LIMIT = 5.0e6;
    localparam real LATCH_PULSE = 40.0;
    localparam real STEP_PULSE = 20.0;
    localparam real FAST_SCLK = 40.0;

    localparam int UP = 0;
    localparam int DOWN = 1;
    localparam int WRITE = 2;

    // drive the gain logic
    logic clk = 1'b0;
    logic reset_n = 1'b1;
    logic sclk = 1'b0;
    logic sdata = 1'b0;
    logic slatch = 1'b0;
    logic step_up = 1'b0;
    logic step_down = 1'b0;
    logic [TOP:0] select;
    logic [5:0] code;

    coeva_gain dut (
        .clk(clk),
        .reset_n(reset_n),
        .sclk(sclk),
        .sdata(sdata),
        .slatch(slatch),
        .step_up(step_up),
        .step_down(step_down),
        .select(select),
        .code(code)
    );

    // run clk, stopping it low while clock_enable is clear
    real period = 10.0;
    bit clock_enable = 1'b0;
    int edge_count = 0;
    real last_edge = -1.0;

    always begin
        wait (clock_enable);
        clk = 1'b1;
        #(period / 2.0);
        clk = 1'b0;
        #(period / 2.0);
    end

    always @(posedge clk) begin
        edge_count++;
        last_edge = $realtime;
    end

    // Bound the run by simulated time, so that a hung test ends with an error
    // instead of an empty event queue, which Icarus would report as success.
    initial begin
        #(TIME_LIMIT);
        $display("testbench stopped at its time limit, edge %0d", edge_count);
        $fatal(1, "gain logic testbench did not run to its end");
    end

    // Draw from a seeded xorshift instead of $urandom, so that both
    // simulators see the same sequence.
    logic [31:0] random_state = 32'h1234_5678;

    function automatic int draw(input int range);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return int'(random_state % range);
    endfunction

    // count checks and failures
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("  FAIL at %0.3f ns, edge %0d: %s (code %0d, select %h)",
                         $realtime, edge_count, what, code, select);
            if (failures == PRINTED_FAILURES)
                $display("  further failures are counted but not printed");
        end
    endtask

    // model the code
    function automatic int apply(input int kind, input int value, input int from);
        if (kind == UP) return (from >= TOP) ? TOP : from + 1;
        if (kind == DOWN) return (from <= 1) ? from : from - 1;
        return (value > TOP) ? TOP : value;
    endfunction

    // queue events until their effect, oldest at queue_head
    int queue_kind [QUEUE];
    int queue_value [QUEUE];
    int queue_edge [QUEUE];
    int queue_head = 0;
    int queue_tail = 0;

    int events = 0;
    int issued = 0;
    int held_top = 0;
    int held_one = 0;
    int held_zero = 0;
    int clamped = 0;
    int rewritten = 0;

    task automatic note_event(input int kind, input int value);
        queue_kind[queue_tail % QUEUE] = kind;
        queue_value[queue_tail % QUEUE] = value;
        queue_edge[queue_tail % QUEUE] = edge_count;
        queue_tail++;
        events++;
        if (kind == UP && issued == TOP) held_top++;
        if (kind == DOWN && issued == 1) held_one++;
        if (kind == DOWN && issued == 0) held_zero++;
        if (kind == WRITE && value > TOP) clamped++;
        if (kind == WRITE && apply(kind, value, issued) == issued) rewritten++;
        issued = apply(kind, value, issued);
    endtask

    function automatic int head_code(input int from);
        int slot;
        slot = queue_head % QUEUE;
        return apply(queue_kind[slot], queue_value[slot], from);
    endfunction

    function automatic int head_edge();
        return queue_edge[queue_head % QUEUE];
    endfunction

    function automatic int closed_count();
        int count;
        count = 0;
        for (int i = 0; i <= TOP; i++)
            if (select[i]) count++;
        return count;
    endfunction

    function automatic int closed_index();
        int index;
        index = -1;
        for (int i = TOP; i >= 0; i--)
            if (select[i]) index = i;
        return index;
    endfunction

    // check each cycle on the falling edge
    bit checking = 1'b0;
    bit resetting = 1'b0;
    int release_edge = 0;
    bit gap_open = 1'b0;
    bit gap_event = 1'b0;
    int in_force = 0;
    int makes = 0;

    task automatic check_cycle();
        int count;
        int index;
        bit pending;
        bit known;
        int observed;

        known = !$isunknown(select) && !$isunknown(code);
        check(known, "unknown value on select or code");
        observed = int'(code);
        count = known ? closed_count() : 0;
        index = known ? closed_index() : -1;
        if (known) check(count <= 1, "more than one select closed");

        // check reset
        if (!known) begin
        end else if (!reset_n) begin
            check(count == 0 && observed == 0, "a select closed or code not 0 in reset");

        // wait for select_0 after release
        end else if (resetting) begin
            if (count == 0) begin
                check(edge_count < release_edge + LATEST_MAKE,
                      "select_0 still open five periods after release");
                if (edge_count >= release_edge + LATEST_MAKE) resetting = 1'b0;
            end else begin
                check(index == 0 && observed == 0, "first select after release is not select_0");
                check(edge_count >= release_edge + 2,
                      "select_0 closed with no open period after release");
                resetting = 1'b0;
                in_force = observed;
            end

        end else begin
            if (count == 1) check(index == observed, "closed select is not the one for code");

            // drop events that change nothing
            while (!gap_open && queue_head < queue_tail && head_code(in_force) == in_force)
                queue_head++;
            pending = queue_head < queue_tail;

            // check the make one period after the break
            if (gap_open) begin
                if (count == 0) begin
                    check(1'b0, "gap longer than one clk period");
                end else begin
                    if (gap_event) begin
                        check(observed == head_code(in_force), "code after the gap differs from the model");
                        check(edge_count <= head_edge() + LATEST_MAKE,
                              "make more than five clk periods after the event");
                        queue_head++;
                    end
                    in_force = observed;
                    gap_open = 1'b0;
                    makes++;
                end

            // check a break against its event's window
            end else if (count == 0) begin
                check(pending, "selects opened with no code change pending");
                if (pending)
                    check(edge_count >= head_edge() + EARLIEST_BREAK,
                          "selects opened sooner than two synchroniser stages allow");
                check(observed == in_force, "code changed at the break instead of the make");
                gap_open = 1'b1;
                gap_event = pending;

            // check a steady select
            end else if (observed != in_force) begin
                check(1'b0, "code changed with no break-before-make gap");
                if (pending && head_code(in_force) == observed) queue_head++;
                in_force = observed;
            end else if (pending) begin
                check(edge_count + 2 <= head_edge() + LATEST_MAKE,
                      "no break in time to make within five clk periods of the event");
                if (edge_count + 2 > head_edge() + LATEST_MAKE) queue_head++;
            end
        end
    endtask

    always @(negedge clk)
        if (checking) check_cycle();

    // check that outputs move only on clk
    always @(select or code)
        if (checking && reset_n)
            check($realtime == last_edge, "select or code changed away from a rising clk edge");

    // stop clk in the same step as code changes
    bit stop_armed = 1'b0;

    always @(code)
        if (stop_armed) begin
            clock_enable = 1'b0;
            stop_armed = 1'b0;
        end

    // shift words in while other inputs act
    bit shift_busy = 1'b0;
    logic [5:0] shift_word = '0;
    real sclk_period = FAST_SCLK;

    initial forever begin
        real half;
        wait (shift_busy);
        half = sclk_period / 2.0;
        for (int position = 5; position >= 0; position--) begin
            sdata = shift_word[position];
            #(half);
            sclk = 1'b1;
            #(half);
            sclk = 1'b0;
        end
        shift_busy = 1'b0;
    end

    task automatic start_shift(input int value);
        wait (!shift_busy);
        shift_word = value[5:0];
        shift_busy = 1'b1;
    endtask

    // Start each event on a fresh clk phase at least four periods after the
    // last one, and never on a rising edge, so that the synchroniser's
    // capture edge is known.
    task automatic space();
        repeat (5 + draw(4)) @(posedge clk);
        #(period * (0.05 + 0.9 * draw(1000) / 1000.0));
    endtask

    task automatic step(input int kind);
        space();
        if (kind == UP) step_up = 1'b1;
        else step_down = 1'b1;
        note_event(kind, 0);
        #(STEP_PULSE);
        step_up = 1'b0;
        step_down = 1'b0;
    endtask

    // latch the shifted word, optionally shifting the next one straight away
    task automatic latch(input bit shift_next, input int next_value);
        wait (!shift_busy);
        space();
        slatch = 1'b1;
        note_event(WRITE, int'(shift_word));
        if (shift_next) start_shift(next_value);
        #(LATCH_PULSE);
        slatch = 1'b0;
    endtask

    task automatic write(input int value);
        start_shift(value);
        latch(1'b0, 0);
    endtask

    task automatic settle();
        repeat (8) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic expect_code(input int value, input string what);
        logic [TOP:0] one_hot;
        settle();
        one_hot = '0;
        one_hot[value] = 1'b1;
        check(int'(code) == value && select == one_hot, what);
    endtask

    task automatic assert_reset();
        @(posedge clk);
        #(0.4 * period);
        reset_n = 1'b0;
        checking = 1'b1;
        #0.1;
        check(!$isunknown(select) && !$isunknown(code), "unknown output just after reset");
        check(select == '0 && code == 0, "reset did not open every select at once");
        queue_head = queue_tail;
        issued = 0;
        gap_open = 1'b0;
        resetting = 1'b0;
        in_force = 0;
    endtask

    task automatic release_reset();
        repeat (3) @(posedge clk);
        #(0.6 * period);
        reset_n = 1'b1;
        release_edge = edge_count;
        resetting = 1'b1;
        expect_code(0, "select_0 not closed after reset");
    endtask

    task automatic report(input string name);
        $display("%s: %0d events, %0d makes, %0d checks, %0d failures so far",
                 name, events, makes, checks, failures);
    endtask

    // run writes, steps and saturation
    task automatic directed(input real clock_period);
        period = clock_period;
        sclk_period = FAST_SCLK;
        settle();

        write(1);
        expect_code(1, "write of 1");
        write(33);
        expect_code(33, "write of 33");
        write(0);
        expect_code(0, "write of 0");
        write(0);
        expect_code(0, "write of the code in force");
        write(5);
        write(34);
        expect_code(33, "write of 34 not clamped to 33");
        write(10);
        write(63);
        expect_code(33, "write of 63 not clamped to 33");
        step(UP);
        expect_code(33, "step up after writing 63");
        write(63);
        step(DOWN);
        expect_code(32, "step down after writing 63");

        write(0);
        step(DOWN);
        expect_code(0, "step down at code 0");
        step(UP);
        expect_code(1, "step up from code 0");
        step(DOWN);
        expect_code(1, "step down at code 1");
        repeat (34) step(UP);
        expect_code(33, "steps up to the top code");
        step(UP);
        expect_code(33, "step up at the top code");
        repeat (34) step(DOWN);
        expect_code(1, "steps down to code 1");

        // step while a word shifts in slowly
        sclk_period = 4.0 * clock_period;
        write(10);
        start_shift(20);
        step(UP);
        expect_code(11, "step during a serial write");
        check(shift_busy, "serial write ended before the step took effect");
        latch(1'b0, 0);
        expect_code(20, "serial write after a step");
        start_shift(20);
        step(DOWN);
        expect_code(19, "step down during a serial write");
        latch(1'b0, 0);
        expect_code(20, "write of the code in force after a step");
        sclk_period = FAST_SCLK;

        report($sformatf("directed at %0.0f MHz", 1000.0 / clock_period));
    endtask

    // send words at 25 MHz, each shifted in as the last is latched
    task automatic back_to_back(input real clock_period);
        int words [10];
        words = '{33, 2, 17, 3, 33, 0, 63, 12, 1, 34};
        period = clock_period;
        sclk_period = FAST_SCLK;
        settle();
        start_shift(words[0]);
        for (int k = 0; k < 10; k++)
            latch(k < 9, (k < 9) ? words[(k + 1) % 10] : 0);
        expect_code(33, "last of the back-to-back words");
        report($sformatf("back-to-back words at %0.0f MHz", 1000.0 / clock_period));
    endtask

    // hold clk stopped and check the closed select
    task automatic hold_stopped(input int expected, input string what);
        int edges;
        logic [TOP:0] one_hot;
        one_hot = '0;
        one_hot[expected] = 1'b1;
        #(period);
        edges = edge_count;
        repeat (200) begin
            #5;
            check(!$isunknown(select) && int'(code) == expected && select == one_hot, what);
        end
        check(edge_count == edges, "clk kept running while stopped");
        clock_enable = 1'b1;
    endtask

    task automatic stop_after(input int kind, input int value, input int expected);
        stop_armed = 1'b1;
        if (kind == WRITE) write(value);
        else step(kind);
        for (int i = 0; i < 40 && clock_enable; i++)
            #(period / 4.0);
        check(!clock_enable, "code never changed, so clk was not stopped");
        stop_armed = 1'b0;
        if (!clock_enable) hold_stopped(expected, "one select closed for code while clk is stopped");
        clock_enable = 1'b1;
    endtask

    task automatic clock_stop(input real clock_period);
        period = clock_period;
        settle();
        write(7);
        expect_code(7, "write of 7");
        stop_after(UP, 0, 8);
        stop_after(WRITE, 20, 20);
        stop_after(DOWN, 0, 19);
        expect_code(19, "code after clk restarts");

        // stop clk with the inputs idle
        clock_enable = 1'b0;
        hold_stopped(19, "state lost while clk is stopped");
        step(UP);
        expect_code(20, "step after a long stop");
        report($sformatf("clk stops at %0.0f MHz", 1000.0 / clock_period));
    endtask

    // reset in mid-run
    task automatic mid_reset(input real clock_period);
        period = clock_period;
        write(25);
        expect_code(25, "write of 25");
        assert_reset();
        release_reset();
        step(UP);
        expect_code(1, "step up after reset");
        report($sformatf("reset at %0.0f MHz", 1000.0 / clock_period));
    endtask

    // run seeded random steps and writes
    function automatic int pick_word();
        int choice;
        choice = draw(20);
        if (choice < 3) return 0;
        if (choice < 5) return 1;
        if (choice < 7) return TOP;
        if (choice < 10) return TOP + 1 + draw(63 - TOP);
        if (choice < 12) return issued;
        return draw(64);
    endfunction

    task automatic random_events();
        real periods [SEGMENTS];
        int direction;
        periods = '{10.0, 100.0, 31.0, 100.0, 10.0, 53.0};
        direction = UP;
        start_shift(pick_word());
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            settle();
            period = periods[segment];
            for (int k = 0; k < RANDOM_EVENTS / SEGMENTS; k++) begin
                if (draw(10) < 3) begin
                    sclk_period = (draw(4) == 0) ? 100.0 : FAST_SCLK;
                    latch(1'b1, pick_word());
                end else begin
                    if (draw(10) < 2) direction = (direction == UP) ? DOWN : UP;
                    step(direction);
                end
            end
            settle();
            report($sformatf("random segment %0d, clk period %0.0f ns", segment + 1, period));
        end
        $display("random: %0d steps held at the top, %0d at code 1, %0d at code 0",
                 held_top, held_one, held_zero);
        $display("random: %0d writes clamped, %0d writes that left the code", clamped, rewritten);
    endtask

    initial begin
        int random_start;
        $display("gain logic testbench, top code %0d", TOP);

        // reset from power-up
        #1;
        reset_n = 1'b0;
        checking = 1'b1;
        #0.1;
        check(!$isunknown(select) && !$isunknown(code), "unknown output just after reset");
        check(select == '0 && code == 0, "reset did not open every select");
        period = 10.0;
        clock_enable = 1'b1;
        release_reset();
        report("reset at 100 MHz");

        directed(100.0);
        directed(10.0);
        back_to_back(10.0);
        back_to_back(100.0);
        clock_stop(10.0);
        clock_stop(100.0);
        mid_reset(10.0);
        mid_reset(100.0);

        random_start = events;
        random_events();
        $display("random: %0d events", events - random_start);

        settle();
        check(queue_head == queue_tail && !gap_open, "events still waiting at the end");
        $display("logic_failures = %0d", failures);
        $display("logic_checks = %0d", checks);
        $finish;
    end

endmodule
