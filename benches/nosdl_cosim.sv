// ============================================================================
// nosdl_cosim.sv    d_cosim wrapper of controller and stream player
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the highest bit, so a deck
// lists the ports as written in the two concatenations below. With AW = 6
// the bank's image drives A[5:0], and SE is the sense window SEW.
//   in   {rst_n, clk}
//   out  {done, window, DIN[15:0], WDEN, WWLEN, WSEN, SE, RWLEN, PRE_N, A}
module nosdl_cosim #(
    parameter        STREAM     = "",
    parameter int    AW         = 4,
    parameter int    ACCESSES   = 1,
    parameter bit    LATE_START = 1,
    parameter bit    REPORT     = 0
) (
    input  logic [1:0]     in,
    output logic [AW+23:0] out
);

    logic          clk;
    logic          rst_n;

    logic          req;
    logic          we;
    logic [AW-1:0] addr;
    logic [15:0]   wdata;
    logic          window;
    logic          done;

    logic [AW-1:0] A;
    logic          PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN;
    logic [15:0]   DIN;

    assign clk   = in[0];
    assign rst_n = in[1];

    nosdl_stream #(
        .STREAM     (STREAM),
        .AW         (AW),
        .ACCESSES   (ACCESSES),
        .LATE_START (LATE_START),
        .REPORT     (REPORT)
    ) player (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .wdata  (wdata),
        .window (window),
        .done   (done)
    );

    nosdl_ctrl #(.AW(AW)) ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .wdata  (wdata),
        .A      (A),
        .PRE_N  (PRE_N),
        .RWLEN  (RWLEN),
        .SE     (SE),
        .WSEN   (WSEN),
        .WWLEN  (WWLEN),
        .WDEN   (WDEN),
        .DIN    (DIN)
    );

    assign out = {done, window, DIN, WDEN, WWLEN, WSEN, SE, RWLEN, PRE_N, A};

endmodule
