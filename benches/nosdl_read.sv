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

    localparam int ACCESSES = 4;

    logic [1:0] beat;
    logic [2:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // Word 0 holds FFFE and word 1 FFFF. Bit 0 reads 1, then 0, is written
    // to 1 in the same word and reads 1 again.
    //   0  read  word 1
    //   1  read  word 0
    //   2  write word 0, FFFF
    //   3  read  word 0
    assign req   = rst_n && index < ACCESSES;
    assign we    = index == 3'd2;
    assign addr  = index == 3'd0 ? 4'd1 : 4'd0;
    assign wdata = 16'hFFFF;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The request is up from the first edge after reset, so the first access
    // starts one clock earlier than in the pattern sources.
    always @(posedge clk) begin
        if (!rst_n) begin
            beat   <= 2'd0;
            index  <= 3'd0;
            window <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == 3'd0)
                    window <= 1'b1;

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                end

                index <= index + 3'd1;
            end
        end
    end

endmodule
