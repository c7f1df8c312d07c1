// ============================================================================
// nosdl_energy.sv    access list of the read energy bench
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

    localparam int ACCESSES = 10;

    logic [4:0]  index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // Four writes, then each word read back. Words 0 and 1 are read twice,
    // and the second read of each is the one whose energy is taken. Words 2
    // and 3 hold a lone 0 among 1s and the reverse, the worst case of the
    // shared HI line.
    function automatic logic [15:0] word_data(input logic [3:0] word);
        case (word)
            4'd0:    return 16'h0000;
            4'd1:    return 16'hFFFF;
            4'd2:    return 16'hFFFE;
            default: return 16'h0001;
        endcase
    endfunction

    function automatic logic [3:0] word_of(input logic [4:0] k);
        case (k)
            5'd0, 5'd4, 5'd5: return 4'd0;
            5'd1, 5'd6, 5'd7: return 4'd1;
            5'd2, 5'd8:       return 4'd2;
            default:          return 4'd3;
        endcase
    endfunction

    assign we       = index < 5'd4;
    assign addr     = word_of(index);
    assign wdata    = word_data(word_of(index));

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    nosdl_sequence #(
        .ACCESSES   (ACCESSES),
        .BITS       ($bits(index))
    ) counter (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .index  (index),
        .window (window),
        .done   (done)
    );

endmodule
