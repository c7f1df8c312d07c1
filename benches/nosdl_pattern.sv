// ============================================================================
// nosdl_pattern.sv    64-access checkerboard pattern source
// ============================================================================

`timescale 1ns / 1ps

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

    localparam int ACCESSES = 64;

    logic [6:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // index[5:4] is the pass (write, read, inverse write, read) and
    // index[3:0] the word. Even words of the first two passes hold 16'hAAAA.
    function automatic logic [15:0] word_data(input logic [6:0] k);
        return (k[5] ^ k[0]) ? 16'h5555 : 16'hAAAA;
    endfunction

    assign we    = !index[4];
    assign addr  = index[3:0];
    assign wdata = word_data(index);

    // ------------------------------------------------------------------------
    // Sequence and energy window
    // ------------------------------------------------------------------------

    nosdl_sequence #(
        .ACCESSES   (ACCESSES),
        .BITS       ($bits(index)),
        .REPORT     (1'b1)
    ) counter (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .index  (index),
        .window (window),
        .done   (done)
    );

endmodule
