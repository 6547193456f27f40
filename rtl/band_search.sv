// ----------------------------------------------------------------------------
// band_search.sv  Ring band search, code register and sequencing
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ============================================================================
// Search core, powered off in power-down
// ============================================================================
module band_core (
    input  logic       ref_clk,
    input  logic       ring_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       search,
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
    localparam int         LOCK_CYCLES   = 64;     // wake-up time before ready, 3.15 us

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        CLEAR,
        COUNT,
        READ,
        PARKED
    } state_t;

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
    // Search request synchroniser
    // ------------------------------------------------------------------------
    logic abort_n;
    logic [2:0] search_sync;

    assign abort_n = rst_n & ~pd;

    always_ff @(posedge ref_clk or negedge abort_n) begin
        if (!abort_n)
            search_sync <= 3'b111;  // a level already high at release starts nothing
        else
            search_sync <= {search_sync[1:0], search};
    end

    wire search_start = search_sync[1] & ~search_sync[2];

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------
    // Power-down aborts a search: the trial code is dropped and the retained
    // code, written only when a search completes, drives the bank again.
    state_t     state;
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

    // nearer of low_code and low_code + 1 to the target count
    logic [7:0] count_low;
    logic [7:0] count_high;

    assign count_low     = bit_mask[0] ? kept_count : ring_count;
    assign count_high    = bit_mask[0] ? ring_count : other_count;
    assign distance_low  = (count_low >= TARGET_COUNT) ? {1'b0, count_low - TARGET_COUNT}
                                                       : {1'b0, TARGET_COUNT - count_low};
    assign distance_high = (count_high >= TARGET_COUNT) ? {1'b0, count_high - TARGET_COUNT}
                                                        : {1'b0, TARGET_COUNT - count_high};
    assign chosen        = (distance_high < distance_low) ? low_code + 5'd1 : low_code;

    always_ff @(posedge ref_clk or negedge abort_n) begin
        if (!abort_n) begin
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
                IDLE: if (search_start) begin
                    state        <= SETTLE;
                    searching    <= 1'b1;
                    cycles       <= '0;
                    trial        <= 5'b10000;
                    bit_mask     <= 5'b10000;
                    final_window <= 1'b0;
                end

                SETTLE: begin
                    cycles <= cycles + 5'd1;
                    if (cycles == SETTLE_CYCLES - 1)
                        state <= CLEAR;
                end

                // counter cleared for one cycle, then the window opens
                CLEAR: begin
                    state       <= COUNT;
                    cycles      <= '0;
                    count_clear <= 1'b0;
                    window      <= 1'b1;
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
    assign lock_done = (lock_cycles == LOCK_CYCLES[6:0]);

    always_ff @(posedge ref_clk or negedge abort_n) begin
        if (!abort_n)
            lock_cycles <= '0;
        else if (state != IDLE)
            lock_cycles <= '0;
        else if (!lock_done)
            lock_cycles <= lock_cycles + 7'd1;
    end

endmodule

// ============================================================================
// Band register and isolation, powered in power-down
// ============================================================================
// Every output of the core is gated with pd here, because the core's supply
// is off in power-down and its outputs are then undefined.
module band_register (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [4:0] trial,
    input  logic       core_searching,
    input  logic       core_park,
    input  logic       core_window,
    input  logic       commit,
    input  logic       lock_done,
    output logic [4:0] code,
    output logic       ready,
    output logic       searching,
    output logic       park,
    output logic       window
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    logic [4:0] retained;
    logic       valid;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            retained <= RESET_CODE;
            valid    <= 1'b0;
        end else if (commit && !pd) begin
            retained <= trial;
            valid    <= 1'b1;
        end
    end

    assign searching = core_searching & ~pd;
    assign park      = core_park & ~pd;
    assign window    = core_window & ~pd;
    assign code      = searching ? trial : retained;
    assign ready     = valid & ~searching & lock_done & ~pd;

endmodule

// ============================================================================
// Band search
// ============================================================================
module band_search (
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
    logic       core_searching;
    logic       core_park;
    logic       core_window;
    logic       commit;
    logic       lock_done;

    band_core core (
        .ref_clk, .ring_clk, .rst_n, .pd, .search, .trial,
        .searching(core_searching), .park(core_park), .window(core_window),
        .commit, .lock_done
    );

    band_register register (
        .ref_clk, .rst_n, .pd, .trial, .core_searching, .core_park,
        .core_window, .commit, .lock_done, .code, .ready, .searching,
        .park, .window
    );

endmodule
