// ----------------------------------------------------------------------------
// band_search_tb.sv  Reset, wake-up and search test of the band search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module band_search_tb;

    // ========================================================================
    // Timing and case counts
    // ========================================================================
    localparam real REF_PERIOD    = 1000.0 / 20.33;  // ns
    localparam real REF_START     = 10.0;
    localparam real SAMPLE_STEP   = 2.5;
    localparam real PULSE_MARGIN  = 2.0;             // beyond one reference cycle
    localparam real READY_EARLY   = 58.5;            // reference cycles after pd falls
    localparam real READY_LATE    = 60.0;
    localparam real RECOVERY      = 1.0;             // ns for a missed first edge
    localparam int  READY_SEARCH  = 59;              // cycles after searching falls
    localparam int  TARGET_COUNT  = 80;
    localparam int  WINDOW_PITCH  = 19;              // clear, release, count and read
    localparam int  SEARCH_CYCLES = 8 + 6 * WINDOW_PITCH + 2;

    localparam int  SEED          = 20331;
    localparam int  QUIET_FRESH   = 40;
    localparam int  RANDOM_BANKS  = 64;
    localparam int  QUIET_VALID   = 160;
    localparam int  HELD_HIGH     = 12;
    localparam int  ABORTS        = 40;
    localparam int  PULSES        = 100;
    localparam int  RESETS        = 8;
    localparam real WATCHDOG      = 4.0e6;           // ns, well past the last case

    // ========================================================================
    // Pins, glue models and the design
    // ========================================================================
    // rst_n is low and pd high from time zero with no edge, as in a bench
    // that starts with the supply ramp
    logic       ref_clock = 1'b0;
    logic       rst_n     = 1'b0;
    logic       pd        = 1'b1;
    logic       search    = 1'b0;
    logic       ring_raw  = 1'b0;
    logic       ring_enable;

    // the glue's NAND clock gate on pd, early edge included
    wire        lclk     = ref_clock & ~pd;
    wire        ring_clk = ring_raw & ring_enable;

    logic [4:0] code;
    logic       ready;
    logic       searching;
    logic       park;
    logic       window;

    band_search dut (
        .ref_clk(lclk), .ring_clk, .rst_n, .pd, .search, .code, .ready,
        .searching, .park, .window
    );

    // a second copy elaborated with another reset code
    logic [4:0] preset_code;
    logic       preset_ready;
    logic       preset_searching;
    logic       preset_park;
    logic       preset_window;

`ifndef GATES
    band_search #(.RESET_CODE(5'd9)) preset (
        .ref_clk(lclk), .ring_clk(1'b0), .rst_n, .pd, .search(1'b0),
        .code(preset_code), .ready(preset_ready), .searching(preset_searching),
        .park(preset_park), .window(preset_window)
    );
`else
    // the cell netlist holds the default reset code only
    assign {preset_code, preset_ready, preset_searching, preset_park, preset_window} = {5'd9, 4'b0000};
`endif

    // latch clock gate of the glue, transparent while the ring tap is low
    always_latch begin
        if (!ring_raw)
            ring_enable <= window;
    end

    // ========================================================================
    // Random draws
    // ========================================================================
    int seed = SEED;

    function automatic int draw(input int span);
        draw = $unsigned($random(seed)) % span;
    endfunction

    function automatic real fraction();
        fraction = draw(1000000) / 1.0e6;
    endfunction

    // ========================================================================
    // Reference clock
    // ========================================================================
    // Edges are placed from absolute time, so the ring model below can keep
    // its own edges clear of them.
    function automatic real ref_edge(input longint index);
        ref_edge = REF_START + index * REF_PERIOD;
    endfunction

    function automatic longint next_ref_index(input real time_ns);
        next_ref_index = longint'($ceil((time_ns - REF_START) / REF_PERIOD));
    endfunction

    initial begin : reference
        longint index;
        index = 0;
        forever begin
            #(ref_edge(index) - $realtime) ref_clock = 1'b1;
            #(REF_PERIOD / 2) ref_clock = 1'b0;
            index++;
        end
    end

    // ========================================================================
    // Ring model
    // ========================================================================
    // counts[c] is the window count of code c. The ring period is set so that
    // 16 reference cycles hold exactly counts[c] ring periods, and every ring
    // edge trails the reference grid by ring_phase of T/N, so no edge meets a
    // window boundary and every window reads exactly counts[c].
    int  counts [32];
    real ring_phase = 0.5;

    initial begin : ring_model
        int  count;
        real period;
        real anchor;
        real next_rise;
        #0.2;
        forever begin
            count     = $isunknown(code) ? counts[0] : counts[code];
            period    = 16.0 * REF_PERIOD / count;
            anchor    = REF_START + ring_phase * REF_PERIOD / count;
            next_rise = anchor + $ceil(($realtime - anchor) / period) * period;
            if (next_rise < $realtime + 0.001)
                next_rise += period;
            #(next_rise - $realtime) ring_raw = 1'b1;
            #(period / 2) ring_raw = 1'b0;
        end
    end

    task automatic scaled_bank(input real top);
        for (int c = 0; c < 32; c++)
            counts[c] = $rtoi(top / (1.0 + 0.028 * c) + 0.5);
    endtask

    // counts fall by two a code, low_count at boundary and high_count above it
    task automatic stepped_bank(input int boundary, input int low_count, input int high_count);
        for (int c = 0; c < 32; c++)
            counts[c] = (c <= boundary) ? low_count + 2 * (boundary - c)
                                        : high_count - 2 * (c - boundary - 1);
    endtask

    function automatic int distance(input int count);
        distance = (count >= TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // nearest count to 80, a tie keeping the lower and faster code
    function automatic logic [4:0] nearest_code();
        int best;
        best = 0;
        for (int c = 1; c < 32; c++)
            if (distance(counts[c]) < distance(counts[best]))
                best = c;
        nearest_code = best[4:0];
    endfunction

    // ========================================================================
    // Results
    // ========================================================================
    int failures        = 0;
    int unknown_outputs = 0;
    int wake_ups        = 0;
    int searches        = 0;
    int aborts          = 0;
    int pulses_caught   = 0;
    int short_caught    = 0;
    int windows_seen    = 0;

    task automatic miss(input string what);
        failures++;
        $display("miss: %0.3f ns %s", $realtime, what);
    endtask

    real searching_fell = 0.0;

    always @(posedge window)
        windows_seen++;

    always @(negedge searching)
        searching_fell = $realtime;

    // ========================================================================
    // Output checks
    // ========================================================================
    // ASLEEP and QUIET expect no search activity and the retained code. QUIET
    // also holds ready low until ready_low_until and high from ready_high_from.
    typedef enum {ASLEEP, QUIET, BUSY} phase_t;

    phase_t     phase           = ASLEEP;
    logic [4:0] expected_code   = 5'd16;
    logic       expected_valid  = 1'b0;
    real        ready_low_until = 0.0;
    real        ready_high_from = 0.0;
    real        wake_time       = 0.0;
    int         reported        = 0;

    // Checks skip the time step in which a pin or the phase changes, so a
    // sample never races the change.
    real settle_until = 0.0;

    function automatic void settle();
        settle_until = $realtime + 0.05;
    endfunction

    task automatic check_outputs();
        // Icarus 13 reports $isunknown of a concatenation as unknown even when
        // every bit is known, so the reduction XOR is compared instead
        if ((^{code, ready, searching, park, window}) === 1'bx
            || (^{preset_code, preset_ready, preset_searching, preset_park, preset_window}) === 1'bx) begin
            unknown_outputs++;
            if (reported < 20) begin
                reported++;
                $display("unknown: %0.3f ns code=%b ready=%b searching=%b park=%b window=%b preset=%b",
                         $realtime, code, ready, searching, park, window, preset_code);
            end
            return;
        end
        if (phase == BUSY || $realtime < settle_until)
            return;
        if (searching || park || window)
            miss($sformatf("search activity with none requested (searching=%b park=%b window=%b)",
                           searching, park, window));
        if (code !== expected_code)
            miss($sformatf("code %0d, retained %0d", code, expected_code));
        if (phase == ASLEEP || !expected_valid) begin
            if (ready)
                miss("ready high with no valid code or in power-down");
        end else if ($realtime < ready_low_until && ready) begin
            miss($sformatf("ready early, %0.3f ns before its earliest time", ready_low_until - $realtime));
        end else if ($realtime >= ready_high_from && !ready) begin
            miss($sformatf("ready late, %0.3f ns after its latest time", $realtime - ready_high_from));
        end
    endtask

    // the core's reset holds for one to three reference cycles after pd falls
    // or rst_n rises
    always @(posedge dut.core_reset_n) begin
        if ($realtime < wake_time + REF_PERIOD || $realtime > wake_time + 3 * REF_PERIOD + RECOVERY)
            miss($sformatf("core reset released %0.3f ns after the wake-up", $realtime - wake_time));
    end

    initial begin : watchdog
        #(WATCHDOG);
        miss("cases did not finish");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : sampler
        #0.37;
        forever begin
            check_outputs();
            #(SAMPLE_STEP);
        end
    end

    // ========================================================================
    // Power-down with the core unpowered
    // ========================================================================
    // While pd is high every register of the core is forced to unknown (mode
    // 0), to random values (mode 1), to a mix (mode 2) or to a search about
    // to commit with the lock count done (mode 3). The force is released just
    // before pd falls, so the core wakes holding those values and only its
    // reset can clear them.
    logic [2:0] scramble_state;
    logic [4:0] scramble_cycles;
    logic [4:0] scramble_trial;
    logic [4:0] scramble_bit_mask;
    logic       scramble_final_window;
    logic [7:0] scramble_kept_count;
    logic [7:0] scramble_other_count;
    logic [4:0] scramble_low_code;
    logic       scramble_count_clear;
    logic       scramble_window;
    logic       scramble_searching;
    logic       scramble_park;
    logic [6:0] scramble_lock_cycles;
    logic [7:0] scramble_ring_count;

    function automatic logic [31:0] scramble_value(input int mode);
        if (mode == 0 || (mode == 2 && draw(2) == 0))
            scramble_value = 'x;
        else
            scramble_value = $random(seed);
    endfunction

    task automatic force_core(input int mode);
`ifndef GATES
        scramble_state        = scramble_value(mode);
        scramble_cycles       = scramble_value(mode);
        scramble_trial        = scramble_value(mode);
        scramble_bit_mask     = scramble_value(mode);
        scramble_final_window = scramble_value(mode);
        scramble_kept_count   = scramble_value(mode);
        scramble_other_count  = scramble_value(mode);
        scramble_low_code     = scramble_value(mode);
        scramble_count_clear  = scramble_value(mode);
        scramble_window       = scramble_value(mode);
        scramble_searching    = scramble_value(mode);
        scramble_park         = scramble_value(mode);
        scramble_lock_cycles  = scramble_value(mode);
        scramble_ring_count   = scramble_value(mode);
        if (mode == 3) begin
            scramble_state       = 3'd5;
            scramble_cycles      = 5'd1;
            scramble_searching   = 1'b1;
            scramble_park        = 1'b1;
            scramble_window      = 1'b1;
            scramble_lock_cycles = 7'd59;
        end
        force dut.core.state        = scramble_state;
        force dut.core.cycles       = scramble_cycles;
        force dut.core.trial        = scramble_trial;
        force dut.core.bit_mask     = scramble_bit_mask;
        force dut.core.final_window = scramble_final_window;
        force dut.core.kept_count   = scramble_kept_count;
        force dut.core.other_count  = scramble_other_count;
        force dut.core.low_code     = scramble_low_code;
        force dut.core.count_clear  = scramble_count_clear;
        force dut.core.window       = scramble_window;
        force dut.core.searching    = scramble_searching;
        force dut.core.park         = scramble_park;
        force dut.core.lock_cycles  = scramble_lock_cycles;
        force dut.core.ring_count   = scramble_ring_count;
`endif
    endtask

    task automatic release_core();
`ifndef GATES
        release dut.core.state;
        release dut.core.cycles;
        release dut.core.trial;
        release dut.core.bit_mask;
        release dut.core.final_window;
        release dut.core.kept_count;
        release dut.core.other_count;
        release dut.core.low_code;
        release dut.core.count_clear;
        release dut.core.window;
        release dut.core.searching;
        release dut.core.park;
        release dut.core.lock_cycles;
        release dut.core.ring_count;
`endif
    endtask

    // pd high for a few reference cycles, then low, with search set to level
    // while pd is high. With timing 0 pd falls at a random phase. With timing
    // 1 or 2 it falls 0.3 ns before a rising or a falling reference edge, and
    // the first stage of the core's reset synchroniser misses the edge that
    // follows, as a flip-flop inside its recovery time or clocked by a 0.3 ns
    // runt can.
    task automatic power_down(input logic level = 1'b0, input int timing = 0);
        longint index;
        real    fall;
        settle();
        pd    = 1'b1;
        phase = ASLEEP;
        #0.01;
        search = level;
        force_core(draw(4));
        index = next_ref_index($realtime) + 2 + draw(12);
        case (timing)
            1:       fall = ref_edge(index) - 0.3;
            2:       fall = ref_edge(index) + REF_PERIOD / 2 - 0.3;
            default: fall = ref_edge(index) + fraction() * REF_PERIOD;
        endcase
        #(fall - 0.5 - $realtime);
        release_core();
        #0.5;
        settle();
        pd              = 1'b0;
        wake_time       = $realtime;
        ready_low_until = wake_time + READY_EARLY * REF_PERIOD - 0.1;
        ready_high_from = wake_time + READY_LATE * REF_PERIOD + RECOVERY;
        phase           = QUIET;
        wake_ups++;
`ifndef GATES
        if (timing != 0) begin
            force dut.register.release_sync = 3'b000;
            #0.31;
            release dut.register.release_sync;
        end
`endif
    endtask

    task automatic stay_awake(input real duration);
        #(duration);
    endtask

    // ========================================================================
    // Searches
    // ========================================================================
    // A request of the given width starts at the given time after the
    // wake-up. With abort 1 pd rises, and with abort 2 rst_n falls, at a
    // random point of the search before the code is committed. Returns
    // whether the search started.
    task automatic request_search(input string label, input real delay, input real width,
                                  input int abort, output bit started);
        logic [4:0] expected;
        int         windows;
        int         steps;
        real        rise;
        real        length;

        expected = nearest_code();
        windows  = (counts[31] >= TARGET_COUNT) ? 5 : 6;
        ring_phase = 0.1 + 0.8 * fraction();
        if (wake_time + delay < $realtime)
            miss($sformatf("%s: request time already past", label));
        else
            #(wake_time + delay - $realtime);
        phase = BUSY;
        fork
            begin
                settle();
                search = 1'b1;
                #(width);
                settle();
                search = 1'b0;
            end
        join_none

        // start within the request's synchronisers and the core's reset
        steps = 0;
        while (!searching && steps < 800) begin
            #0.5;
            steps++;
        end
        started = searching;
        if (!started) begin
            #(width);
            settle();
            phase = QUIET;
            return;
        end
        searches++;
        windows_seen = 0;
        rise = $realtime;

        if (abort != 0) begin
            // before the commit, settle, windows and park after the start
            length = (8 + WINDOW_PITCH * windows + 1.5) * REF_PERIOD;
            #(0.02 * REF_PERIOD + fraction() * length);
            settle();
            if (abort == 2) begin
                rst_n          = 1'b0;
                expected_code  = 5'd16;
                expected_valid = 1'b0;
            end else begin
                pd = 1'b1;
            end
            phase = ASLEEP;
            #0.01;
            if (searching || park || window || code !== expected_code)
                miss($sformatf("%s: abort left searching=%b park=%b window=%b code=%0d, retained %0d",
                               label, searching, park, window, code, expected_code));
            aborts++;
            if (abort == 2) begin
                #1;
                settle();
                rst_n     = 1'b1;
                wake_time = $realtime;
                phase     = QUIET;
            end
            return;
        end

        steps = 0;
        while (searching && steps < 8000) begin
            #1;
            steps++;
        end
        if (searching) begin
            miss($sformatf("%s: search did not end", label));
            return;
        end
        if (code !== expected)
            miss($sformatf("%s: code %0d, nearest %0d (counts %0d %0d %0d)", label, code, expected,
                           counts[expected > 0 ? expected - 1 : 0], counts[expected],
                           counts[expected < 31 ? expected + 1 : 31]));
        if (windows_seen != windows)
            miss($sformatf("%s: %0d windows, expected %0d", label, windows_seen, windows));
        expected_code   = code;
        expected_valid  = 1'b1;
        ready_low_until = searching_fell + READY_SEARCH * REF_PERIOD - 0.1;
        ready_high_from = searching_fell + READY_SEARCH * REF_PERIOD + 0.1;
        phase           = QUIET;
        if ($realtime - rise > SEARCH_CYCLES * REF_PERIOD + 2.0)
            miss($sformatf("%s: search took %0.1f ns", label, $realtime - rise));
    endtask

    task automatic full_search(input string label);
        bit started;
        power_down();
        request_search(label, (1 + draw(4)) * REF_PERIOD + PULSE_MARGIN + fraction() * REF_PERIOD,
                       2 * REF_PERIOD, 0, started);
        if (!started)
            miss($sformatf("%s: search did not start", label));
        stay_awake((READY_SEARCH + 2 + draw(20)) * REF_PERIOD);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin : run_cases
        bit started;

        scaled_bank(115.0);

        // reset from time zero with no edge on rst_n
        #1;
        if (code !== 5'd16 || preset_code !== 5'd9 || ready !== 1'b0 || searching !== 1'b0
            || park !== 1'b0 || window !== 1'b0)
            miss($sformatf("outputs at 1 ns: code=%b preset=%b ready=%b searching=%b park=%b window=%b",
                           code, preset_code, ready, searching, park, window));
        #99;
        settle();
        rst_n = 1'b1;

        // wake-ups after reset, no valid code
        for (int n = 0; n < QUIET_FRESH; n++) begin
            power_down(1'b0, n % 3);
            stay_awake((READY_LATE + 2 + draw(10)) * REF_PERIOD);
        end

        // searches on scaled banks, from all slow to all fast
        for (int n = 0; n < RANDOM_BANKS; n++) begin
            scaled_bank(70.0 + 90.0 * fraction());
            full_search($sformatf("scaled bank %0d", n));
        end

        // searches that end at a tie or an exact count
        stepped_bank(14, 81, 79);
        full_search("tie 81 79 at 14");
        stepped_bank(3, 81, 79);
        full_search("tie 81 79 at 3");
        stepped_bank(30, 81, 79);
        full_search("tie 81 79 at 30");
        stepped_bank(0, 81, 79);
        full_search("tie 81 79 at 0");
        stepped_bank(9, 82, 78);
        full_search("tie 82 78 at 9");
        stepped_bank(21, 80, 77);
        full_search("exact 80 at 21");
        stepped_bank(21, 83, 80);
        full_search("exact 80 at 22");
        stepped_bank(6, 83, 79);
        full_search("upper nearer at 7");

        // wake-ups that keep a valid code
        for (int n = 0; n < QUIET_VALID; n++) begin
            power_down(1'b0, n % 3);
            stay_awake((READY_LATE + 2 + draw(10)) * REF_PERIOD);
        end

        // search held high through power-down starts nothing
        for (int n = 0; n < HELD_HIGH; n++) begin
            power_down(1'b1);
            stay_awake((READY_LATE + 2) * REF_PERIOD);
            settle();
            search = 1'b0;
            stay_awake(2 * REF_PERIOD);
        end

        // power-down during a search keeps the retained code
        for (int n = 0; n < ABORTS; n++) begin
            scaled_bank(70.0 + 90.0 * fraction());
            power_down();
            request_search($sformatf("abort %0d", n), (1 + draw(4)) * REF_PERIOD + PULSE_MARGIN,
                           2 * REF_PERIOD, 1, started);
            if (!started)
                miss($sformatf("abort %0d: search did not start", n));
            power_down();
            stay_awake((READY_LATE + 2 + draw(10)) * REF_PERIOD);
        end

        // the shortest stated request, from its earliest time after pd falls
        for (int n = 0; n < PULSES; n++) begin
            power_down(1'b0, n % 3);
            request_search($sformatf("pulse %0d", n),
                           REF_PERIOD + PULSE_MARGIN + fraction() * 3 * REF_PERIOD,
                           REF_PERIOD + PULSE_MARGIN, 1, started);
            if (started)
                pulses_caught++;
            else
                miss($sformatf("pulse %0d: %0.1f ns request dropped", n, REF_PERIOD + PULSE_MARGIN));
        end

        // shorter requests, which may be dropped
        for (int n = 0; n < PULSES; n++) begin
            power_down();
            request_search($sformatf("short pulse %0d", n),
                           REF_PERIOD + PULSE_MARGIN + fraction() * 3 * REF_PERIOD,
                           REF_PERIOD - PULSE_MARGIN, 1, started);
            if (started)
                short_caught++;
        end

        // rst_n while awake restores the reset code
        power_down();
        stay_awake(4 * REF_PERIOD);
        settle();
        rst_n = 1'b0;
        expected_code  = 5'd16;
        expected_valid = 1'b0;
        #1;
        settle();
        rst_n     = 1'b1;
        wake_time = $realtime;
        stay_awake((READY_LATE + 2) * REF_PERIOD);

        // rst_n during a search aborts it and restores the reset code
        for (int n = 0; n < RESETS; n++) begin
            scaled_bank(70.0 + 90.0 * fraction());
            full_search($sformatf("before reset %0d", n));
            power_down();
            request_search($sformatf("reset %0d", n), (1 + draw(4)) * REF_PERIOD + PULSE_MARGIN,
                           2 * REF_PERIOD, 2, started);
            if (!started)
                miss($sformatf("reset %0d: search did not start", n));
            stay_awake((READY_LATE + 2) * REF_PERIOD);
        end
        phase = BUSY;

        $display("wake_ups = %0d", wake_ups);
        $display("searches = %0d", searches);
        $display("aborts = %0d", aborts);
        $display("pulses_caught = %0d of %0d", pulses_caught, PULSES);
        $display("short_pulses_caught = %0d of %0d", short_caught, PULSES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
