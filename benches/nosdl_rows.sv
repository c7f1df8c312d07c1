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

    localparam int ACCESSES = 33;

    logic [1:0] beat;
    logic [5:0] index;

    // ------------------------------------------------------------------------
    // Access list
    // ------------------------------------------------------------------------

    // Accesses 0 to 16 write rows 0 to 15 and row 0 again, accesses 17 to
    // 32 read rows 1 to 15 and row 0. Every DIN bit changes at each write.
    assign req   = rst_n && index < ACCESSES;
    assign we    = index <= 6'd16;
    assign addr  = index[3:0];
    assign wdata = index[0] ? 16'h5555 : 16'hAAAA;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        if (!rst_n) begin
            beat   <= 2'd0;
            index  <= 6'd0;
            window <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == 6'd0)
                    window <= 1'b1;

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                end

                index <= index + 6'd1;
            end
        end
    end

endmodule
