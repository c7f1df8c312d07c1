// ============================================================================
// nosdl_rows.sv    access list of the row driver bench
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

    localparam int ACCESSES = 18;

    logic [4:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // Rows 0 1 3 7 8 12 4 15, then row 0 again. Every address bit toggles in
    // exactly half of these steps, as for random addresses, and the steps
    // include 7 to 8 and 15 to 0, which switch all four bits.
    function automatic logic [3:0] row_of(input logic [2:0] step);
        case (step)
            3'd0:    return 4'd0;
            3'd1:    return 4'd1;
            3'd2:    return 4'd3;
            3'd3:    return 4'd7;
            3'd4:    return 4'd8;
            3'd5:    return 4'd12;
            3'd6:    return 4'd4;
            default: return 4'd15;
        endcase
    endfunction

    // Accesses 0 to 8 write the list, 9 to 16 read it, and 17 writes row 15
    // right after the read of row 0. Every DIN bit changes at each write.
    assign we    = index <= 5'd8 || index == 5'd17;
    assign addr  = index == 5'd17 ? 4'd15 : row_of(index[2:0]);
    assign wdata = index[0] ? 16'h5555 : 16'hAAAA;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The request is up from the first edge after reset.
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
