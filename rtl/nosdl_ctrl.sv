// ============================================================================
// nosdl_ctrl.sv    access sequencer and input registers
// ============================================================================

`timescale 1ns / 1ps

// AW = 4 runs the 16-word macro, whose SE is a strobe over P2. AW = 6 runs
// the 64-word bank, where the replica times the sense enable and SE is the
// sense window SEW, held over P1 and P2. The bank's RWLEN rises with it and
// falls in the middle of P2.
module nosdl_ctrl #(
    parameter int AW = 4
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          req,
    input  logic          we,
    input  logic [AW-1:0] addr,
    input  logic [15:0]   wdata,
    output logic [AW-1:0] A,
    output logic          PRE_N,
    output logic          RWLEN,
    output logic          SE,
    output logic          WSEN,
    output logic          WWLEN,
    output logic          WDEN,
    output logic [15:0]   DIN
);

    localparam bit SENSE_WINDOW = AW > 4;

    // ------------------------------------------------------------------------
    // Phase sequencer
    // ------------------------------------------------------------------------

    logic       active;
    logic       write;
    logic [1:0] phase;

    logic       take;
    logic       next_active;
    logic       next_write;
    logic [1:0] next_phase;

    // A request is taken while idle or at the end of P3, so accesses can
    // follow each other with no idle phase.
    assign take = req && (!active || phase == 2'd3);

    always_comb begin
        if (take) begin
            next_active = 1'b1;
            next_write  = we;
            next_phase  = 2'd0;
        end else if (active && phase != 2'd3) begin
            next_active = 1'b1;
            next_write  = write;
            next_phase  = phase + 2'd1;
        end else begin
            next_active = 1'b0;
            next_write  = 1'b0;
            next_phase  = 2'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            write  <= 1'b0;
            phase  <= 2'd0;
        end else begin
            active <= next_active;
            write  <= next_write;
            phase  <= next_phase;
        end
    end

    // ------------------------------------------------------------------------
    // Macro enables
    // ------------------------------------------------------------------------

    logic read_access;
    logic write_access;
    logic wsen_rise;
    logic wsen_hold;
    logic rwlen_hold;
    logic rwlen_stop;

    assign read_access  = next_active && !next_write;
    assign write_access = next_active &&  next_write;

    // Every enable is a flop with an asynchronous reset, so reset drops them
    // at once and they never glitch. Both kinds of access precharge in P3.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            PRE_N      <= 1'b0;
            rwlen_hold <= 1'b0;
            SE         <= 1'b0;
            wsen_hold  <= 1'b0;
            WWLEN      <= 1'b0;
            WDEN       <= 1'b0;
        end else begin
            PRE_N      <= read_access  && (next_phase == 2'd1 || next_phase == 2'd2)
                       || write_access && next_phase != 2'd3;
            rwlen_hold <= read_access  && (next_phase == 2'd1
                                           || SENSE_WINDOW && next_phase == 2'd2);
            SE         <= read_access  && (next_phase == 2'd2
                                           || SENSE_WINDOW && next_phase == 2'd1);
            wsen_hold  <= write_access && next_phase != 2'd0;
            WWLEN      <= write_access && (next_phase == 2'd1 || next_phase == 2'd2);
            WDEN       <= write_access && next_phase != 2'd3;
        end
    end

    // Write select rises on the falling edge in the middle of P0, after the
    // decoder has settled on the new address, so the previous row's WSB
    // does not pulse. The posedge flop holds it from P1 to the end of P3,
    // and the two overlap from the start to the middle of P1.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            wsen_rise <= 1'b0;
        else
            wsen_rise <= active && write && phase == 2'd0;
    end

    assign WSEN = wsen_rise || wsen_hold;

    // The bank's RWLEN falls on the falling edge in the middle of P2, so
    // that its wordline is down before the precharge of P3 starts. The
    // replica has set DONE long before, and SEW holds the window to the end
    // of P2.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rwlen_stop <= 1'b0;
        else
            rwlen_stop <= SENSE_WINDOW && active && !write && phase == 2'd2;
    end

    assign RWLEN = rwlen_hold && !rwlen_stop;

    // ------------------------------------------------------------------------
    // Address and data registers
    // ------------------------------------------------------------------------

    // DIN is loaded on writes only, so the DIN inverters stay quiet on reads.
    // The reset of A and DIN is synchronous on purpose. Clearing A together
    // with the enables could select row 0 while a wordline enable is still
    // falling through its buffer.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            A   <= '0;
            DIN <= 16'd0;
        end else if (take) begin
            A <= addr;
            if (we)
                DIN <= wdata;
        end
    end

endmodule
