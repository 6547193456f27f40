// ----------------------------------------------------------------------------
// band_search.sv  Ring band search, code register and sequencing
// ----------------------------------------------------------------------------
// The 10 ps precision is for the d_cosim shim. ngspice can step back by a few
// picoseconds after handing a time to Icarus, which the shim rejects as a
// time reversal when the step back is longer than one tick.
`timescale 1ns / 10ps

// ============================================================================
// Search core, powered off in power-down
// ============================================================================
module band_core (
    input  logic       ref_clk,
    input  logic       ring_clk,
    input  logic       reset_n,
    input  logic       start,
    output logic [4:0] trial,
    output logic       searching,
    output logic       park,
    output logic       window,
    output logic       commit,
    output logic       lock_done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [7:0] TARGET_COUNT  = 8'd80;  // 5 ring cycles per ref cycle, 16 cycles
    localparam int         WINDOW_CYCLES = 16;
    localparam int         SETTLE_CYCLES = 8;      // vctrl precharge to vpre
    localparam int         PARK_CYCLES   = 2;

    // ready rises 57 cycles after the core leaves reset. The core leaves reset
    // 1.5 to 3 cycles after pd falls, so ready is high at most 60 cycles
    // (2.95 us) after it, and one more cycle would give 3.0005 us. The count
    // starts at two so that ready also comes 58 cycles after a search
    // releases the ring, which happens one cycle after PARKED ends.
    localparam logic [6:0] LOCK_START    = 7'd2;
    localparam logic [6:0] LOCK_CYCLES   = 7'd59;

    // plain codes, so a test can load any pattern into the state register
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] CLEAR  = 3'd2;
    localparam logic [2:0] COUNT  = 3'd3;
    localparam logic [2:0] READ   = 3'd4;
    localparam logic [2:0] PARKED = 3'd5;
    localparam logic [2:0] ARM    = 3'd6;

    // ------------------------------------------------------------------------
    // Ring-clock counter
    // ------------------------------------------------------------------------
    // ring_clk only toggles while window is high (gated in the glue), and the
    // count is read one reference cycle after the window closes, so it is
    // static when sampled and needs no synchroniser.
    logic       count_clear;
    logic [7:0] ring_count;

    always_ff @(posedge ring_clk or posedge count_clear) begin
        if (count_clear)
            ring_count <= 8'd0;
        else if (ring_count != 8'hff)
            ring_count <= ring_count + 8'd1;
    end

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------
    // Power-down resets the core and so aborts a search. The trial code is
    // dropped and the retained code, written only when a search completes,
    // drives the bank again.
    logic [2:0] state;
    logic [4:0] cycles;
    logic [4:0] bit_mask;
    logic       final_window;
    logic [7:0] kept_count;
    logic [7:0] other_count;
    logic [4:0] low_code;

    logic       count_fast;
    logic [4:0] decided;
    logic [4:0] chosen;
    logic [8:0] distance_low;
    logic [8:0] distance_high;

    assign count_fast = ring_count >= TARGET_COUNT;
    assign decided    = count_fast ? trial : (trial & ~bit_mask);

    // nearer of low_code and low_code + 1 to the target, a tie keeps the faster
    logic [7:0] count_low;
    logic [7:0] count_high;

    assign count_low     = bit_mask[0] ? kept_count : ring_count;
    assign count_high    = bit_mask[0] ? ring_count : other_count;
    assign distance_low  = (count_low >= TARGET_COUNT) ? {1'b0, count_low - TARGET_COUNT}
                                                       : {1'b0, TARGET_COUNT - count_low};
    assign distance_high = (count_high >= TARGET_COUNT) ? {1'b0, count_high - TARGET_COUNT}
                                                        : {1'b0, TARGET_COUNT - count_high};
    assign chosen        = (distance_high < distance_low) ? low_code + 5'd1 : low_code;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            cycles       <= '0;
            trial        <= 5'b10000;
            bit_mask     <= 5'b10000;
            final_window <= 1'b0;
            kept_count   <= '0;
            other_count  <= '0;
            low_code     <= '0;
            count_clear  <= 1'b1;
            window       <= 1'b0;
            searching    <= 1'b0;
            park         <= 1'b0;
        end else begin
            case (state)
                // The counter's clear drops for the settle and rises again
                // in CLEAR, so each search clears the counter on an edge. A
                // simulation whose clear came up high with the counter at a
                // random value would otherwise count on from that value.
                IDLE: if (start) begin
                    state        <= SETTLE;
                    count_clear  <= 1'b0;
                    searching    <= 1'b1;
                    cycles       <= '0;
                    trial        <= 5'b10000;
                    bit_mask     <= 5'b10000;
                    final_window <= 1'b0;
                end

                SETTLE: begin
                    cycles <= cycles + 5'd1;
                    if (cycles == SETTLE_CYCLES - 1) begin
                        state       <= CLEAR;
                        count_clear <= 1'b1;
                    end
                end

                // The clear is released one cycle before the window opens,
                // because the first gated ring edge can follow the window's
                // rise at once and would fall inside the counter's recovery
                // time.
                CLEAR: begin
                    state       <= ARM;
                    count_clear <= 1'b0;
                end

                ARM: begin
                    state  <= COUNT;
                    cycles <= '0;
                    window <= 1'b1;
                end

                COUNT: begin
                    cycles <= cycles + 5'd1;
                    if (cycles == WINDOW_CYCLES - 1) begin
                        state  <= READ;
                        window <= 1'b0;
                    end
                end

                READ: begin
                    state       <= CLEAR;
                    count_clear <= 1'b1;
                    if (final_window) begin
                        state  <= PARKED;
                        park   <= 1'b1;
                        cycles <= '0;
                        trial  <= chosen;
                    end else if (bit_mask != 5'b00001) begin
                        bit_mask <= bit_mask >> 1;
                        trial    <= decided | (bit_mask >> 1);
                    end else begin
                        // last bit decided, so one neighbour is counted and the other is next
                        final_window <= 1'b1;
                        if (count_fast) begin
                            low_code   <= trial;
                            kept_count <= ring_count;
                            if (trial == 5'd31) begin
                                state  <= PARKED;
                                park   <= 1'b1;
                                cycles <= '0;
                            end else begin
                                trial <= trial + 5'd1;
                            end
                        end else begin
                            low_code    <= decided;
                            other_count <= ring_count;
                            trial       <= decided;
                            bit_mask    <= 5'b00000;
                        end
                    end
                end

                PARKED: begin
                    cycles <= cycles + 5'd1;
                    if (cycles == PARK_CYCLES - 1) begin
                        state     <= IDLE;
                        park      <= 1'b0;
                        searching <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Commit and lock time
    // ------------------------------------------------------------------------
    logic [6:0] lock_cycles;

    assign commit    = (state == PARKED) && (cycles == PARK_CYCLES - 1);
    assign lock_done = (lock_cycles == LOCK_CYCLES);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            lock_cycles <= LOCK_START;
        else if (state != IDLE)
            lock_cycles <= '0;
        else if (!lock_done)
            lock_cycles <= lock_cycles + 7'd1;
    end

endmodule

// ============================================================================
// Band register, core reset and isolation, powered in power-down
// ============================================================================
module band_register #(
    parameter logic [4:0] RESET_CODE = 5'd16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       search,
    input  logic [4:0] trial,
    input  logic       core_searching,
    input  logic       core_park,
    input  logic       core_window,
    input  logic       commit,
    input  logic       lock_done,
    output logic       core_clk,
    output logic       core_reset_n,
    output logic       start,
    output logic [4:0] code,
    output logic       ready,
    output logic       searching,
    output logic       park,
    output logic       window
);

    // ------------------------------------------------------------------------
    // Reset levels
    // ------------------------------------------------------------------------
    // Both pass through always_comb, which runs once at time zero, so a reset
    // that is already low when a simulation starts still reaches the
    // flip-flops as an edge. Synthesis sees plain gates.
    logic power_on_n;
    logic awake_n;

    always_comb power_on_n = rst_n;
    always_comb awake_n    = rst_n & ~pd;

    // ------------------------------------------------------------------------
    // Logic clock gate
    // ------------------------------------------------------------------------
    // The logic clock runs whenever pd is low, but the core needs it only for
    // a search and for the count to ready after each release or search. Every
    // flip-flop but the search request's synchroniser takes core_clk, which
    // runs while the core is held in reset, from the request's start edge,
    // through a search, and until the lock count is done. Once the count is
    // done and no search runs, only the synchroniser and this gate see the
    // clock. The latch is open while ref_clk is low, so the enable settles in
    // the low half-cycle and the gate passes whole pulses only. lock_done is
    // taken isolated, as the core's supply is off in power-down, and the
    // register's own start opens the gate for a request.
    logic run_core;
    logic gate_open;

    assign run_core = start | searching | ~(lock_done & core_reset_n);

    always_latch begin
        if (!ref_clk)
            gate_open <= run_core;
    end

    assign core_clk = ref_clk & gate_open;

    // ------------------------------------------------------------------------
    // Core reset
    // ------------------------------------------------------------------------
    // Held through power-down and released on the third logic clock edge after
    // pd falls. The first edge can be the remainder of a reference pulse that
    // is already high when the clock gate opens, so two stages could free the
    // core half a cycle after pd falls. Three give 1.5 to 3 reference cycles,
    // long after the core's header has restored its supply. The clock gate
    // is open while the core is held in reset, so these edges all pass it.
    logic [2:0] release_sync;

    always_ff @(posedge core_clk or negedge awake_n) begin
        if (!awake_n)
            release_sync <= 3'b000;
        else
            release_sync <= {release_sync[1:0], 1'b1};
    end

    assign core_reset_n = release_sync[2];

    // ------------------------------------------------------------------------
    // Search request
    // ------------------------------------------------------------------------
    // search is sampled here from the moment pd falls, so the request rule
    // counts from pd and not from the core's reset. An edge needs one clean
    // sample low and one high, so search must stay low for one reference
    // cycle plus 2 ns (51.2 ns) after pd falls or after its last high, and
    // then high for as long. The 2 ns covers the flip-flop's setup and hold
    // at the slow corner and the pin buffers' edge skew. The first high
    // sample is then on the second clock edge or later, and start reaches
    // the core on its first free edge or later. A level already high at
    // release starts nothing, and the core ignores start during a search.
    logic [2:0] search_sync;

    assign start = search_sync[1] & ~search_sync[2];

    always_ff @(posedge ref_clk or negedge awake_n) begin
        if (!awake_n)
            search_sync <= 3'b111;
        else
            search_sync <= {search_sync[1:0], search};
    end

    // ------------------------------------------------------------------------
    // Retained code
    // ------------------------------------------------------------------------
    // A commit comes only during a search, while core_clk runs.
    logic [4:0] retained;
    logic       valid;

    always_ff @(posedge core_clk or negedge power_on_n) begin
        if (!power_on_n) begin
            retained <= RESET_CODE;
            valid    <= 1'b0;
        end else if (commit && core_reset_n) begin
            retained <= trial;
            valid    <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Isolation
    // ------------------------------------------------------------------------
    // Every core output is gated until the core is out of reset, because its
    // supply is off in power-down and its state is undefined until the reset
    // has acted.
    assign searching = core_searching & core_reset_n;
    assign park      = core_park & core_reset_n;
    assign window    = core_window & core_reset_n;
    assign code      = searching ? trial : retained;
    assign ready     = valid & lock_done & core_reset_n & ~searching;

endmodule

// ============================================================================
// Band search
// ============================================================================
module band_search #(
    parameter logic [4:0] RESET_CODE = 5'd16
) (
    input  logic       ref_clk,
    input  logic       ring_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       search,
    output logic [4:0] code,
    output logic       ready,
    output logic       searching,
    output logic       park,
    output logic       window
);

    logic [4:0] trial;
    logic       core_clk;
    logic       core_reset_n;
    logic       start;
    logic       core_searching;
    logic       core_park;
    logic       core_window;
    logic       commit;
    logic       lock_done;

    band_core core (
        .ref_clk(core_clk), .ring_clk, .reset_n(core_reset_n), .start, .trial,
        .searching(core_searching), .park(core_park), .window(core_window),
        .commit, .lock_done
    );

    band_register #(.RESET_CODE(RESET_CODE)) register (
        .ref_clk, .rst_n, .pd, .search, .trial, .core_searching, .core_park,
        .core_window, .commit, .lock_done, .core_clk, .core_reset_n, .start, .code,
        .ready, .searching, .park, .window
    );

endmodule
