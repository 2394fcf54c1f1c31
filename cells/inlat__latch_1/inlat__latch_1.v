`timescale 1ns / 1ps

module inlat__latch_1 (
    input D,
    input WP,
    input WPB,
    output reg Q,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    // WP and WPB are a complementary pair; other codes are not legal
    always @* begin
        if (WP && !WPB)
            Q = D;
    end
endmodule
