// goslice behavioural models (generated)
`timescale 1ns / 1ps
`default_nettype none

module goslice_sc_lv__aoi21_1 (
    input  wire A1,
    input  wire A2,
    input  wire B1,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
    // placeholder delays: no characterization yet
    specify
        (A1 => Y) = (0.0, 0.0);
        (A2 => Y) = (0.0, 0.0);
        (B1 => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__buf_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign X = A;
    // placeholder delays: no characterization yet
    specify
        (A => X) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__conb_1 (
    output wire HI,
    output wire LO
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

module goslice_sc_lv__fill_1 (
`ifdef USE_POWER_PINS
    inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

module goslice_sc_lv__fill_2 (
`ifdef USE_POWER_PINS
    inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

module goslice_sc_lv__inv_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__inv_2 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__inv_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__nand2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A & B);
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__nor2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A | B);
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__oai21_1 (
    input  wire A1,
    input  wire A2,
    input  wire B1,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
    // placeholder delays: no characterization yet
    specify
        (A1 => Y) = (0.0, 0.0);
        (A2 => Y) = (0.0, 0.0);
        (B1 => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__xnor2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A ^ B);
    // placeholder delays: no characterization yet
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
endmodule

module goslice_sc_lv__xor2_1 (
    input  wire A,
    input  wire B,
    output wire X
`ifdef USE_POWER_PINS
  , inout  wire VGND
  , inout  wire VNB
  , inout  wire VPB
  , inout  wire VPWR
`endif
);
`ifndef USE_POWER_PINS
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign X = A ^ B;
    // placeholder delays: no characterization yet
    specify
        (A => X) = (0.0, 0.0);
        (B => X) = (0.0, 0.0);
    endspecify
endmodule

`default_nettype wire
