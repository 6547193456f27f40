// ----------------------------------------------------------------------------
// search_logic_tb.sv  Band search checked against a code-driven ring model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module search_logic_tb;

    // ========================================================================
    // Timing, count rule and case counts
    // ========================================================================
    localparam real        REF_PERIOD    = 1000.0 / 20.33;    // ns
    localparam real        REF_START     = 10.0;
    localparam real        MIN_PULSE     = REF_PERIOD + 2.0;  // search low, then high
    localparam real        TOLERANCE     = 0.01;              // ns, edges sit on a 1 ps grid
    localparam int         TARGET_COUNT  = 80;
    localparam int         WINDOW_CYCLES = 16;
    localparam int         WINDOW_PITCH  = 19;                // clear, release, count and read
    localparam int         FIRST_WINDOW  = 10;                // cycles after searching rises
    localparam int         PARK_CYCLES   = 2;
    localparam int         SIX_WINDOWS   = 8 + 6 * WINDOW_PITCH + PARK_CYCLES;
    localparam int         FIVE_WINDOWS  = 8 + 5 * WINDOW_PITCH + PARK_CYCLES;
    localparam real        RELEASE_EARLY = 1.5;               // cycles after pd falls
    localparam real        RELEASE_LATE  = 3.0;
    localparam real        RECOVERY      = 1.0;               // ns more for a missed first edge
    localparam real        READY_EARLY   = 58.5;
    localparam real        READY_LATE    = 60.0;
    localparam int         READY_SEARCH  = 59;                // cycles after searching falls
    localparam logic [4:0] RESET_CODE    = 5'd16;
    localparam logic [4:0] PRESET_CODE   = 5'd9;

    localparam int         SEED          = 9150;
    localparam int         FRESH_WAKES   = 60;
    localparam int         VALID_WAKES   = 140;
    localparam int         RANDOM_BANKS  = 32;
    localparam int         HELD_HIGH     = 6;
    localparam int         ABORTS        = 24;
    localparam int         RESETS        = 4;
    localparam int         PULSES        = 100;
    localparam int         SHORT_PULSES  = 16;
    localparam int         SHORT_LOWS    = 8;
    localparam int         GLITCHES      = 8;
    localparam longint     CYCLE_LIMIT   = 80000;             // reference cycles for all cases

    // ========================================================================
    // Pins, glue and the design
    // ========================================================================
    // rst_n low and pd high from time zero with no edge, as after a supply ramp
    logic       ref_clock = 1'b0;
    logic       rst_n     = 1'b0;
    logic       pd        = 1'b1;
    logic       search    = 1'b0;
    logic       ring_raw  = 1'b0;
    logic       ring_enable;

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

    // a second copy with another reset code, on the RTL only
    logic [4:0] preset_code;
    logic       preset_ready;
    logic       preset_searching;
    logic       preset_park;
    logic       preset_window;

`ifndef GATES
    band_search #(.RESET_CODE(PRESET_CODE)) preset (
        .ref_clk(lclk), .ring_clk(1'b0), .rst_n, .pd, .search(1'b0),
        .code(preset_code), .ready(preset_ready), .searching(preset_searching),
        .park(preset_park), .window(preset_window)
    );
`else
    assign {preset_code, preset_ready, preset_searching, preset_park, preset_window} = {PRESET_CODE, 4'b0000};
`endif

    // ring clock gate of the glue, transparent while the ring tap is low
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
    longint ref_cycles = 0;

    function automatic real ref_edge(input longint index);
        ref_edge = REF_START + index * REF_PERIOD;
    endfunction

    function automatic longint next_ref_index(input real time_ns);
        next_ref_index = longint'($ceil((time_ns - REF_START) / REF_PERIOD));
    endfunction

    initial begin : reference
        forever begin
            #(ref_edge(ref_cycles) - $realtime) ref_clock = 1'b1;
            #(REF_PERIOD / 2) ref_clock = 1'b0;
            ref_cycles++;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clock);
    endtask

    // ========================================================================
    // Ring model
    // ========================================================================
    // counts[c] is the window count of code c. The period is 16 reference
    // cycles over counts[c], and every rising edge sits ring_phase of a period
    // after the reference grid. Window boundaries fall on multiples of 1/16 of
    // a period from that grid, so a phase of (j + 0.5) / 16 keeps every ring
    // edge at least 1/32 of a period off a boundary and each window reads
    // exactly counts[c].
    int  counts [32];
    real ring_phase = 0.5 / 16;

    initial begin : ring_model
        int  count;
        real period;
        real anchor;
        real next_rise;
        #0.2;
        forever begin
            count     = $isunknown(code) ? counts[0] : counts[code];
            period    = WINDOW_CYCLES * REF_PERIOD / count;
            anchor    = REF_START + ring_phase * period;
            next_rise = anchor + $ceil(($realtime - anchor) / period) * period;
            if (next_rise < $realtime + 0.001)
                next_rise += period;
            #(next_rise - $realtime) ring_raw = 1'b1;
            #(period / 2) ring_raw = 1'b0;
        end
    end

    function automatic void new_phase();
        ring_phase = (draw(16) + 0.5) / 16.0;
    endfunction

    // ------------------------------------------------------------------------
    // Banks
    // ------------------------------------------------------------------------
    // The period grows linearly with the code, by slope of the code-0 period
    // a step, and the count crosses 80 at the real code boundary.
    task automatic sloped_bank(input real boundary, input real slope);
        for (int c = 0; c < 32; c++)
            counts[c] = $rtoi(TARGET_COUNT * (1.0 + slope * boundary) / (1.0 + slope * c) + 0.5);
        new_phase();
    endtask

    // above at the boundary code and below at the next, two counts a step
    task automatic stepped_bank(input int boundary, input int above, input int below);
        for (int c = 0; c < 32; c++)
            counts[c] = (c <= boundary) ? above + 2 * (boundary - c) : below - 2 * (c - boundary - 1);
        new_phase();
    endtask

    // the same count from first to last, step counts a code outside
    task automatic flat_bank(input int first, input int last, input int count, input int step);
        for (int c = 0; c < 32; c++)
            counts[c] = (c < first) ? count + step * (first - c)
                      : (c > last)  ? count - step * (c - last) : count;
        new_phase();
    endtask

    function automatic int distance(input int count);
        distance = (count >= TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // Nearest count to 80. At equal distance a count at or above 80 is kept
    // over one below, the faster ring. Of equal counts the code next to the
    // 80 boundary is kept, because the successive approximation never counts
    // the codes beyond it.
    function automatic logic [4:0] nearest_code();
        int best;
        best = 0;
        for (int c = 1; c < 32; c++) begin
            if (distance(counts[c]) < distance(counts[best]))
                best = c;
            else if (distance(counts[c]) == distance(counts[best]) && counts[c] >= TARGET_COUNT)
                best = c;
        end
        nearest_code = best[4:0];
    endfunction

    // ========================================================================
    // Results
    // ========================================================================
    int failures        = 0;
    int unknown_outputs = 0;
    int reported        = 0;
    int wake_ups        = 0;
    int searches        = 0;
    int aborts          = 0;
    int short_taken     = 0;
    int short_tried     = 0;
    int pulses_caught   = 0;
    int answers [32];

    task automatic miss(input string what);
        failures++;
        $display("miss: %0.3f ns %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Output events
    // ------------------------------------------------------------------------
    real searching_rose = -1.0;
    real searching_fell = -1.0;
    real park_rose      = -1.0;
    real park_fell      = -1.0;
    real ready_rose     = -1.0;
    real window_rise [8];
    real window_fall [8];
    int  windows_seen   = 0;
    real clear_rose     = -1.0;
    real clear_fell     = -1.0;
    real window_closed  = -1.0;

    always @(posedge searching) searching_rose = $realtime;
    always @(negedge searching) searching_fell = $realtime;
    always @(posedge park)      park_rose      = $realtime;
    always @(negedge park)      park_fell      = $realtime;
    always @(posedge ready)     ready_rose     = $realtime;

`ifndef GATES
    always @(posedge dut.core.count_clear) clear_rose = $realtime;
    always @(negedge dut.core.count_clear) clear_fell = $realtime;
`endif

    // The counter must be cleared after the last window closed and released
    // a whole reference cycle before the next one opens, because the first
    // gated ring edge can follow the window's rise at once and would fall
    // inside the counter's recovery time. The cell netlist has no clear net
    // to watch.
    always @(posedge window) begin
`ifndef GATES
        if (clear_rose < window_closed || clear_rose < searching_rose || clear_fell < clear_rose
            || $realtime - clear_fell < REF_PERIOD - TOLERANCE)
            miss($sformatf("window %0d opened %0.3f cycles after the counter clear was released",
                           windows_seen, ($realtime - clear_fell) / REF_PERIOD));
`endif
        if (windows_seen < 8)
            window_rise[windows_seen] = $realtime;
        windows_seen++;
    end

    always @(negedge window) begin
        window_closed = $realtime;
        if (windows_seen >= 1 && windows_seen <= 8)
            window_fall[windows_seen - 1] = $realtime;
    end

    // ========================================================================
    // Output monitor
    // ========================================================================
    // ASLEEP and QUIET expect no search activity and the retained code, and
    // QUIET holds ready low until ready_low_until and high from
    // ready_high_from once a code is valid. BUSY leaves the checks to the
    // case. One miss is reported per phase, so a wrong level is not counted
    // at every sample.
    typedef enum {ASLEEP, QUIET, BUSY} phase_t;

    phase_t     phase           = ASLEEP;
    logic [4:0] retained        = RESET_CODE;
    bit         valid           = 1'b0;
    real        wake_time       = 0.0;
    real        ready_low_until = 0.0;
    real        ready_high_from = 0.0;
    real        release_slack   = TOLERANCE;
    real        settle_until    = 0.0;
    bit         phase_missed    = 1'b0;

    // checks skip the time step of a pin change
    function automatic void settle();
        settle_until = $realtime + 0.05;
    endfunction

    function automatic void enter(input phase_t next);
        phase        = next;
        phase_missed = 1'b0;
    endfunction

    task automatic monitor_miss(input string what);
        if (!phase_missed)
            miss(what);
        phase_missed = 1'b1;
    endtask

    task automatic sample_outputs();
        // Icarus 13 reports $isunknown of a concatenation as unknown even when
        // every bit is known, so the reduction XOR is compared instead
        if ((^{code, ready, searching, park, window}) === 1'bx
            || (^{preset_code, preset_ready, preset_searching, preset_park, preset_window}) === 1'bx) begin
            unknown_outputs++;
            if (reported < 20) begin
                reported++;
                $display("unknown: %0.3f ns code %b ready %b searching %b park %b window %b preset %b",
                         $realtime, code, ready, searching, park, window, preset_code);
            end
            return;
        end
        if (phase == BUSY || $realtime < settle_until)
            return;
        if (searching || park || window)
            monitor_miss($sformatf("search activity with none requested (searching %b park %b window %b)",
                                   searching, park, window));
        if (code !== retained)
            monitor_miss($sformatf("code %0d with %0d retained", code, retained));
        if (phase == ASLEEP || !valid) begin
            if (ready)
                monitor_miss("ready high in power-down or with no valid code");
        end else if (ready && $realtime < ready_low_until) begin
            monitor_miss($sformatf("ready %0.3f ns before its earliest time", ready_low_until - $realtime));
        end else if (!ready && $realtime >= ready_high_from) begin
            monitor_miss($sformatf("ready low %0.3f ns after its latest time", $realtime - ready_high_from));
        end
    endtask

    // every output change, and both reference edges, 1 ps after the event
    always @(code, ready, searching, park, window, preset_code, preset_ready, ref_clock) begin
        #0.001;
        sample_outputs();
    end

    // the core leaves reset 1.5 to 3 reference cycles after pd falls
    always @(posedge dut.core_reset_n) begin
        if ($realtime < wake_time + RELEASE_EARLY * REF_PERIOD - TOLERANCE
            || $realtime > wake_time + RELEASE_LATE * REF_PERIOD + release_slack)
            miss($sformatf("core reset released %0.3f cycles after the wake-up",
                           ($realtime - wake_time) / REF_PERIOD));
    end

    initial begin : cycle_limit
        wait (ref_cycles == CYCLE_LIMIT);
        miss($sformatf("cases did not finish within %0d reference cycles", CYCLE_LIMIT));
        report();
    end

    // The logic clock reaches the core only for a search and for the count to
    // ready: once the latest ready time has passed with no search running, no
    // core clock edge may come. A request raises the phase to BUSY first.
    int stopped_edges = 0;

`ifndef GATES
    function automatic bit core_should_stop();
        core_should_stop = phase == QUIET && $realtime >= settle_until
                           && $realtime > ready_high_from + REF_PERIOD;
    endfunction

    always @(posedge lclk)
        if (core_should_stop())
            stopped_edges++;

    always @(posedge dut.core_clk)
        if (core_should_stop())
            monitor_miss("core clock edge with the lock count done and no search");
`endif

    // ========================================================================
    // Unpowered core
    // ========================================================================
    // While pd is high every core register is forced to unknown values: all
    // unknown (mode 0), each register unknown or random (mode 1), unknown
    // and random bits mixed (mode 2), or a search about to commit with the
    // lock count done, the window open and the rest unknown (mode 3). The
    // force is released just before pd falls, so the core wakes holding them
    // and only its reset can clear them. The cell netlist cannot be forced.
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
        logic [31:0] value;
        logic [31:0] unknown;
        value = $random(seed);
        case (mode)
            1:       unknown = draw(2) ? '1 : '0;
            2:       unknown = $random(seed);
            default: unknown = '1;
        endcase
        for (int b = 0; b < 32; b++)
            if (unknown[b])
                value[b] = 1'bx;
        scramble_value = value;
    endfunction

    task automatic force_core(input int mode);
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
`ifndef GATES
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

    // ========================================================================
    // Power-down and wake-up
    // ========================================================================
    // search takes level while pd is high. pd falls at a random phase, 0.3 ns
    // before a rising edge, 0.3 ns after one so that the clock gate passes
    // the rest of the pulse as an early edge, or 0.3 ns before a falling edge
    // so that it passes a 0.3 ns runt. The first stage of the core reset
    // synchroniser can miss the edge 0.3 ns after pd falls, inside its
    // recovery time or as a runt, so on the RTL half of those wake-ups force
    // the miss and give the release RECOVERY more.
    real search_low_since = 0.0;

    task automatic power_down(input logic level = 1'b0);
        longint index;
        real    fall;
        int     timing;
        bit     missed;
        settle();
        pd = 1'b1;
        enter(ASLEEP);
        #0.01;
        settle();
        search = level;
        force_core(draw(4));
        index  = next_ref_index($realtime) + 2 + draw(8);
        timing = draw(5);
        case (timing)
            1:       fall = ref_edge(index) - 0.3;
            2:       fall = ref_edge(index) + 0.3;
            3:       fall = ref_edge(index) + REF_PERIOD / 2 - 0.3;
            default: fall = ref_edge(index) + (0.05 + 0.9 * fraction()) * REF_PERIOD;
        endcase
        missed = (timing == 1 || timing == 3) && draw(2) == 0;
`ifdef GATES
        missed = 1'b0;
`endif
        #(fall - 0.5 - $realtime);
        release_core();
        #0.5;
        settle();
        pd               = 1'b0;
        wake_time        = $realtime;
        search_low_since = $realtime;
        ready_low_until  = wake_time + READY_EARLY * REF_PERIOD - TOLERANCE;
        release_slack    = missed ? RECOVERY : TOLERANCE;
        ready_high_from  = wake_time + READY_LATE * REF_PERIOD + release_slack;
        enter(QUIET);
        wake_ups++;
`ifndef GATES
        if (missed) begin
            force dut.register.release_sync = 3'b000;
            #0.31;
            release dut.register.release_sync;
        end
`endif
    endtask

    task automatic stay_awake(input int extra);
        cycles($rtoi(READY_LATE) + 2 + extra);
    endtask

    // ========================================================================
    // Searches
    // ========================================================================
    task automatic raise_search(input real delay, input real width);
        fork
            begin
                #(delay);
                settle();
                search = 1'b1;
                #(width);
                settle();
                search           = 1'b0;
                search_low_since = $realtime;
            end
        join_none
    endtask

    // The pin rises delay ns from now and stays high for width ns. With
    // abort 1 pd rises, and with abort 2 rst_n falls, abort_at reference
    // cycles after searching rises and before the commit. With extra set a
    // second legal request is made while the search runs, and the search
    // must ignore it. With may_miss set the request breaks the stated
    // minimum, so the search either leaves no trace or runs in full.
    task automatic search_case(input string label, input real delay, input real width,
                               input int abort = 0, input real abort_at = 0.0,
                               input bit extra = 1'b0, input bit may_miss = 1'b0);
        logic [4:0] expected;
        int         windows;
        int         length;
        int         steps;
        real        rise;
        real        origin;
        bit         ready_before;

        expected     = nearest_code();
        windows      = (counts[31] >= TARGET_COUNT) ? 5 : 6;
        length       = (windows == 6) ? SIX_WINDOWS : FIVE_WINDOWS;
        rise         = $realtime + delay;
        ready_before = ready;
        for (int c = 1; c < 32; c++)
            if (counts[c] > counts[c - 1])
                miss($sformatf("%s: bench error, counts rise from code %0d", label, c - 1));
        if (!may_miss && (rise - search_low_since < MIN_PULSE || width < MIN_PULSE))
            miss($sformatf("%s: bench error, request breaks the stated minimum", label));

        windows_seen   = 0;
        searching_rose = -1.0;
        park_rose      = -1.0;
        enter(BUSY);
        raise_search(delay, width);
        #(delay);

        // start two to three cycles after the pin rises
        steps = 0;
        while (!searching && steps < 4 + $rtoi(width / REF_PERIOD)) begin
            @(negedge ref_clock);
            steps++;
        end
        if (!searching) begin
            if (!may_miss)
                miss($sformatf("%s: search did not start", label));
            if (code !== retained || ready !== ready_before || windows_seen != 0)
                miss($sformatf("%s: missed request changed code %0d ready %b windows %0d",
                               label, code, ready, windows_seen));
            if ($realtime < rise + width)
                #(rise + width - $realtime);
            settle();
            enter(QUIET);
            return;
        end
        if (may_miss)
            short_taken++;
        searches++;
        origin = searching_rose;
        if (origin <= rise + 2 * REF_PERIOD - TOLERANCE || origin > rise + 3 * REF_PERIOD + TOLERANCE)
            miss($sformatf("%s: search started %0.3f cycles after the pin rose", label,
                           (origin - rise) / REF_PERIOD));

        if (extra)
            raise_search(rise + width + MIN_PULSE + fraction() * 60 * REF_PERIOD - $realtime,
                         MIN_PULSE + fraction() * 4 * REF_PERIOD);

        // pd or rst_n ends the search before the commit
        if (abort != 0) begin
            // a negative delay would wait for ever in Icarus
            if (origin + abort_at * REF_PERIOD <= $realtime)
                miss($sformatf("%s: bench error, abort at %0.3f cycles is already past", label, abort_at));
            else
                #(origin + abort_at * REF_PERIOD - $realtime);
            if (!searching)
                miss($sformatf("%s: search over before the abort", label));
            settle();
            if (abort == 2) begin
                rst_n    = 1'b0;
                retained = RESET_CODE;
                valid    = 1'b0;
            end else begin
                pd = 1'b1;
            end
            enter(ASLEEP);
            #0.01;
            if (searching !== 1'b0 || park !== 1'b0 || window !== 1'b0 || ready !== 1'b0
                || code !== retained)
                miss($sformatf("%s: abort left searching %b park %b window %b ready %b code %0d, retained %0d",
                               label, searching, park, window, ready, code, retained));
            aborts++;
            if (abort == 2) begin
                cycles(2);
                settle();
                rst_n           = 1'b1;
                wake_time       = $realtime;
                release_slack   = TOLERANCE;
                ready_low_until = wake_time + READY_EARLY * REF_PERIOD - TOLERANCE;
                ready_high_from = wake_time + READY_LATE * REF_PERIOD + release_slack;
                enter(QUIET);
            end
            return;
        end

        steps = 0;
        while (searching && steps < 2 * length) begin
            @(negedge ref_clock);
            if (ready)
                miss($sformatf("%s: ready high during the search", label));
            steps++;
        end
        if (searching) begin
            miss($sformatf("%s: search did not end", label));
            return;
        end

        // code and sequence
        if (code !== expected)
            miss($sformatf("%s: code %0d, nearest %0d (counts %0d %0d %0d around it)", label, code,
                           expected, counts[expected > 0 ? expected - 1 : 0], counts[expected],
                           counts[expected < 31 ? expected + 1 : 31]));
        if (windows_seen != windows)
            miss($sformatf("%s: %0d windows, expected %0d", label, windows_seen, windows));
        for (int w = 0; w < windows_seen && w < 8; w++) begin
            if (window_rise[w] < origin + (FIRST_WINDOW + w * WINDOW_PITCH) * REF_PERIOD - TOLERANCE
                || window_rise[w] > origin + (FIRST_WINDOW + w * WINDOW_PITCH) * REF_PERIOD + TOLERANCE)
                miss($sformatf("%s: window %0d opened %0.3f cycles after the start", label, w,
                               (window_rise[w] - origin) / REF_PERIOD));
            if (window_fall[w] - window_rise[w] < WINDOW_CYCLES * REF_PERIOD - TOLERANCE
                || window_fall[w] - window_rise[w] > WINDOW_CYCLES * REF_PERIOD + TOLERANCE)
                miss($sformatf("%s: window %0d open for %0.3f reference cycles", label, w,
                               (window_fall[w] - window_rise[w]) / REF_PERIOD));
        end
        if (searching_fell - origin < length * REF_PERIOD - TOLERANCE
            || searching_fell - origin > length * REF_PERIOD + TOLERANCE)
            miss($sformatf("%s: searching high for %0.3f cycles, expected %0d", label,
                           (searching_fell - origin) / REF_PERIOD, length));
        if (park_rose < 0.0 || park_fell - park_rose < PARK_CYCLES * REF_PERIOD - TOLERANCE
            || park_fell - park_rose > PARK_CYCLES * REF_PERIOD + TOLERANCE
            || park_fell - searching_fell > TOLERANCE || searching_fell - park_fell > TOLERANCE)
            miss($sformatf("%s: park from %0.3f to %0.3f cycles after the start", label,
                           (park_rose - origin) / REF_PERIOD, (park_fell - origin) / REF_PERIOD));

        // the code found is retained, and ready follows 59 cycles later
        retained = code;
        valid    = 1'b1;
        answers[expected]++;
        ready_low_until = searching_fell + READY_SEARCH * REF_PERIOD - TOLERANCE;
        ready_high_from = searching_fell + READY_SEARCH * REF_PERIOD + TOLERANCE;
        settle();
        enter(QUIET);
    endtask

    // a search from the wake-up, the pin rising one to four cycles after pd falls
    task automatic full_search(input string label);
        power_down();
        search_case(label, MIN_PULSE + (draw(4) + fraction()) * REF_PERIOD,
                    MIN_PULSE + fraction() * 2 * REF_PERIOD);
        stay_awake(draw(8));
    endtask

    // ========================================================================
    // Report
    // ========================================================================
    task automatic report();
        int covered;
        covered = 0;
        for (int c = 0; c < 32; c++)
            if (answers[c] > 0)
                covered++;
        $display({"cases: %0d wake-ups, %0d searches, %0d aborts, %0d of 32 codes answered, %0d of %0d short requests taken, ",
                  "%0d logic clock edges with the core's clock stopped"},
                 wake_ups, searches, aborts, covered, short_taken, short_tried, stopped_edges);
        $display("wake_ups = %0d", wake_ups);
        $display("pulses_caught = %0d of %0d", pulses_caught, PULSES);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin : run_cases
        real  delay;
        real  held_until;
        int   covered;
        int   taken;
        int   tie_codes [4];

        sloped_bank(15.5, 0.028);

        // ------------------------------------------------------------------
        // Reset from time zero, then wake-ups with no code
        // ------------------------------------------------------------------
        #1;
        if (code !== RESET_CODE || preset_code !== PRESET_CODE || ready !== 1'b0 || searching !== 1'b0
            || park !== 1'b0 || window !== 1'b0)
            miss($sformatf("outputs at 1 ns: code %b preset %b ready %b searching %b park %b window %b",
                           code, preset_code, ready, searching, park, window));
        #99;
        settle();
        rst_n = 1'b1;

        for (int n = 0; n < FRESH_WAKES; n++) begin
            power_down();
            stay_awake(draw(8));
        end

        // ------------------------------------------------------------------
        // The whole bank, from all slow to all fast, at two slopes
        // ------------------------------------------------------------------
        // the count crosses 80 in the first part of a step at one slope, so
        // that every code is the answer at least once, and in the second
        // part at the other
        for (int b = -2; b <= 32; b++) begin
            sloped_bank(b + 0.05 + 0.35 * fraction(), 0.018);
            full_search($sformatf("bank boundary %0d, slope 1.8 %%", b));
            sloped_bank(b + 0.6 + 0.35 * fraction(), 0.035);
            full_search($sformatf("bank boundary %0d, slope 3.5 %%", b));
        end

        // random banks at 2.8 %, from below code 0 to above code 31
        for (int n = 0; n < RANDOM_BANKS; n++) begin
            sloped_bank(-4.5 + 39.5 * fraction(), 0.028);
            full_search($sformatf("random bank %0d", n));
        end

        // ------------------------------------------------------------------
        // Ties of the count rule and equal counts
        // ------------------------------------------------------------------
        tie_codes = '{14, 0, 3, 30};
        foreach (tie_codes[n]) begin
            stepped_bank(tie_codes[n], 81, 79);
            full_search($sformatf("tie 81 79 at %0d", tie_codes[n]));
        end
        stepped_bank(9, 82, 78);
        full_search("tie 82 78 at 9");
        stepped_bank(21, 80, 77);
        full_search("exact 80 at 21");
        stepped_bank(21, 83, 80);
        full_search("exact 80 at 22");
        stepped_bank(6, 83, 79);
        full_search("79 nearer at 7");
        stepped_bank(31, 80, 78);
        full_search("exact 80 at 31");
        stepped_bank(-1, 81, 79);
        full_search("79 at 0, all slow");
        flat_bank(12, 13, 80, 2);
        full_search("80 at 12 and 13");
        flat_bank(16, 17, 81, 2);
        full_search("81 at 16 and 17, tie with 79");
        flat_bank(20, 21, 79, 3);
        full_search("79 at 20 and 21");
        flat_bank(29, 31, 80, 2);
        full_search("80 from 29 to 31");
        flat_bank(0, 2, 79, 2);
        full_search("79 from 0 to 2");

        covered = 0;
        for (int c = 0; c < 32; c++)
            if (answers[c] > 0)
                covered++;
        if (covered != 32)
            miss($sformatf("bench error, searches answered %0d of 32 codes", covered));

        // ------------------------------------------------------------------
        // Wake-ups that keep a valid code
        // ------------------------------------------------------------------
        for (int n = 0; n < VALID_WAKES; n++) begin
            power_down();
            stay_awake(draw(8));
        end

        // search held high through power-down starts nothing
        for (int n = 0; n < HELD_HIGH; n++) begin
            power_down(1'b1);
            stay_awake(0);
            settle();
            search           = 1'b0;
            search_low_since = $realtime;
            cycles(2);
        end

        // ------------------------------------------------------------------
        // Second requests
        // ------------------------------------------------------------------
        // after ready, then right after searching falls, then during a search
        sloped_bank(7.4, 0.028);
        full_search("first of two");
        sloped_bank(24.6, 0.028);
        search_case("second after ready", MIN_PULSE + fraction() * REF_PERIOD, MIN_PULSE);
        stay_awake(0);

        sloped_bank(11.3, 0.022);
        power_down();
        search_case("first, pin held", MIN_PULSE + 0.5 * REF_PERIOD, 3 * REF_PERIOD);
        sloped_bank(19.7, 0.022);
        cycles(1);
        search_case("second before ready", MIN_PULSE + fraction() * REF_PERIOD, MIN_PULSE);
        stay_awake(0);

        for (int n = 0; n < 4; n++) begin
            sloped_bank(4.0 + 6.5 * n + fraction(), 0.028);
            power_down();
            search_case($sformatf("request during a search %0d", n),
                        MIN_PULSE + fraction() * REF_PERIOD, MIN_PULSE, 0, 0.0, 1'b1);
            stay_awake(0);
        end

        // ------------------------------------------------------------------
        // Aborts
        // ------------------------------------------------------------------
        for (int n = 0; n < ABORTS; n++) begin
            sloped_bank(fraction() * 31.0, 0.018 + 0.017 * fraction());
            power_down();
            search_case($sformatf("pd abort %0d", n), MIN_PULSE + fraction() * REF_PERIOD, MIN_PULSE,
                        1, 1 + draw(SIX_WINDOWS - 1) + 0.2 + 0.6 * fraction());
            power_down();
            stay_awake(draw(8));
        end

        // the shortest stated request at its earliest time after pd falls
        for (int n = 0; n < PULSES; n++) begin
            sloped_bank(fraction() * 30.0, 0.028);
            power_down();
            taken = searches;
            search_case($sformatf("pulse %0d", n), MIN_PULSE + fraction() * 3 * REF_PERIOD, MIN_PULSE,
                        1, 1 + draw(SIX_WINDOWS - 1) + 0.2 + 0.6 * fraction());
            if (searches > taken)
                pulses_caught++;
        end

        // the aborts leave the last code retained, so a search still works
        sloped_bank(27.5, 0.03);
        full_search("after the aborts");

        // rst_n while awake restores the reset code
        power_down();
        cycles(4);
        settle();
        rst_n    = 1'b0;
        retained = RESET_CODE;
        valid    = 1'b0;
        #1;
        settle();
        rst_n           = 1'b1;
        wake_time       = $realtime;
        release_slack   = TOLERANCE;
        ready_low_until = wake_time + READY_EARLY * REF_PERIOD - TOLERANCE;
        ready_high_from = wake_time + READY_LATE * REF_PERIOD + release_slack;
        stay_awake(0);

        for (int n = 0; n < RESETS; n++) begin
            sloped_bank(fraction() * 31.0, 0.028);
            power_down();
            search_case($sformatf("rst_n abort %0d", n), MIN_PULSE + fraction() * REF_PERIOD,
                        MIN_PULSE, 2, 1 + draw(SIX_WINDOWS - 1) + 0.2 + 0.6 * fraction());
            stay_awake(0);
            full_search($sformatf("after rst_n abort %0d", n));
        end

        // ------------------------------------------------------------------
        // Requests shorter than the stated minimum
        // ------------------------------------------------------------------
        // A high shorter than 51.2 ns may be missed. A pulse inside one
        // reference cycle that holds no rising edge is never sampled and
        // must start nothing.
        for (int n = 0; n < GLITCHES; n++) begin
            power_down();
            cycles(4);
            delay = ref_edge(next_ref_index($realtime) + 1) + 12.0 + 5.0 * fraction() - $realtime;
            raise_search(delay, 10.0 + 10.0 * fraction());
            cycles(8);
            stay_awake(0);
        end

        for (int n = 0; n < SHORT_PULSES; n++) begin
            sloped_bank(fraction() * 31.0, 0.028);
            power_down();
            cycles(3);
            short_tried++;
            search_case($sformatf("short pulse %0d", n), fraction() * REF_PERIOD,
                        2.0 + (MIN_PULSE - 4.0) * fraction(), 0, 0.0, 1'b0, 1'b1);
            stay_awake(0);
        end

        // too short a low time after pd falls
        for (int n = 0; n < SHORT_LOWS; n++) begin
            sloped_bank(fraction() * 31.0, 0.028);
            power_down();
            short_tried++;
            search_case($sformatf("short low %0d", n), 2.0 + (MIN_PULSE - 4.0) * fraction(),
                        2 * REF_PERIOD, 0, 0.0, 1'b0, 1'b1);
            stay_awake(0);
        end

        // a low glitch inside one cycle on a held pin starts nothing
        sloped_bank(13.2, 0.028);
        power_down();
        search_case("pin held high", MIN_PULSE + 0.3 * REF_PERIOD, 400 * REF_PERIOD);
        stay_awake(0);
        held_until = wake_time + MIN_PULSE + 400.3 * REF_PERIOD;
        for (int n = 0; n < GLITCHES; n++) begin
            #(ref_edge(next_ref_index($realtime) + 1) + 12.0 + 5.0 * fraction() - $realtime);
            settle();
            search = 1'b0;
            #(10.0 + 10.0 * fraction());
            settle();
            search = 1'b1;
            cycles(8);
        end
        #(held_until - $realtime);
        stay_awake(0);

        enter(BUSY);
        report();
    end

endmodule
