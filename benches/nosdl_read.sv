// ============================================================================
// nosdl_read.sv    access list of the column read bench
// ============================================================================

`timescale 1ns / 1ps

// Same ports as the checkerboard source, so the d_cosim wrapper serves both.
module nosdl_pattern (
    input  logic        clk,
    input  logic        rst_n,
    output logic        req,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    output logic        window,
    output logic        done
);

    localparam int ACCESSES = 3;

    logic [2:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // Word 0 holds FFFE and DOUT0 starts high. Bit 0 reads 0, is written to
    // 1 and reads 1.
    //   0  read  word 0
    //   1  write word 0, FFFF
    //   2  read  word 0
    assign we    = index == 3'd1;
    assign addr  = 4'd0;
    assign wdata = 16'hFFFF;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The request is up from the first edge after reset, so the first access
    // starts one clock earlier than in the pattern sources.
    nosdl_sequence #(
        .ACCESSES   (ACCESSES),
        .BITS       ($bits(index)),
        .LATE_START (1'b0)
    ) counter (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .index  (index),
        .window (window),
        .done   (done)
    );

endmodule
