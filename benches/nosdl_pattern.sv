// ============================================================================
// nosdl_pattern.sv    64-access checkerboard pattern and DOUT check
// ============================================================================

`timescale 1ns / 1ps

module nosdl_pattern (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] dout,
    output logic        req,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    output logic        window,
    output logic        done
);

    localparam int ACCESSES = 64;
    localparam int BITS     = 16;

    logic        started;
    logic [1:0]  beat;
    logic [6:0]  index;
    logic [6:0]  previous;
    logic [9:0]  matched;
    logic [15:0] expected;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // index[5:4] is the pass (write, read, inverse write, read) and
    // index[3:0] the word. Even words of the first two passes hold 16'hAAAA.
    function automatic logic [15:0] word_data(input logic [6:0] k);
        return (k[5] ^ k[0]) ? 16'h5555 : 16'hAAAA;
    endfunction

    assign req      = started && index < ACCESSES;
    assign we       = !index[4];
    assign addr     = index[3:0];
    assign wdata    = word_data(index);
    assign previous = index - 7'd1;
    assign expected = word_data(previous);

    function automatic int matching_bits(input logic [15:0] seen,
                                         input logic [15:0] wanted);
        int count = 0;
        for (int i = 0; i < BITS; i++)
            if (seen[i] === wanted[i])
                count++;
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence and DOUT check
    // ------------------------------------------------------------------------

    // The controller takes a held request at the first edge while idle and
    // then at every fourth edge, which is when beat is 0. DOUT of a read is
    // sampled at the edge that ends its P3.
    always @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            beat    <= 2'd0;
            index   <= 7'd0;
            matched <= 10'd0;
            window  <= 1'b0;
            done    <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == 7'd0) begin
                    window <= 1'b1;
                    $display("window_start_ns = %0.3f", $realtime);
                end

                if (index != 7'd0 && previous[4])
                    matched <= matched + matching_bits(dout, expected);

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                    $display("window_end_ns = %0.3f", $realtime);
                    $display("bit_errors = %0d",
                             512 - (matched + matching_bits(dout, expected)));
                end

                index <= index + 7'd1;
            end
        end
    end

endmodule
