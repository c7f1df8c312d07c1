// ============================================================================
// nosdl_sequence.sv    access counter shared by the pattern sources
// ============================================================================

`timescale 1ns / 1ps

// Counts the accesses of a pattern source and opens its energy window. The
// source maps index to its own access list.
//
// The controller takes a held request at the first edge while idle and
// then at every fourth edge, which is when beat is 0. The window opens at
// the first access and closes at the precharge phase after the last. DOUT
// is checked by each deck's own measures, because a d_cosim input that
// switches between clock edges stalled ngspice's time step.
module nosdl_sequence #(
    parameter int ACCESSES   = 1,
    parameter int BITS       = 8,   // index width, must hold ACCESSES + 1
    parameter bit LATE_START = 1,   // 1: first request one clock after reset
    parameter bit REPORT     = 0    // 1: print the window's edges
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic            req,
    output logic [BITS-1:0] index,
    output logic            window,
    output logic            done
);

    logic       started;
    logic [1:0] beat;

    // index runs to ACCESSES + 1, and a narrower one would wrap to 0 and
    // raise the request again after done
    initial
        if (ACCESSES + 1 >= 1 << BITS)
            $fatal(1, "nosdl_sequence: %0d bits cannot count %0d accesses",
                   BITS, ACCESSES);

    assign req = (LATE_START ? started : rst_n) && index < ACCESSES;

    always @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            beat    <= 2'd0;
            index   <= '0;
            window  <= 1'b0;
            done    <= 1'b0;
        end else if (LATE_START && !started) begin
            started <= 1'b1;
        end else if (!done) begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                if (index == '0) begin
                    window <= 1'b1;
                    if (REPORT)
                        $display("window_start_ns = %0.3f", $realtime);
                end

                if (index == ACCESSES) begin
                    window <= 1'b0;
                    done   <= 1'b1;
                    if (REPORT)
                        $display("window_end_ns = %0.3f", $realtime);
                end

                index <= index + 1'b1;
            end
        end
    end

endmodule
