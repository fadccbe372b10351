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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A1 => Y) = (0.304, 0.076);
        (A2 => Y) = (0.346, 0.076);
        (B1 => Y) = (0.284, 0.053);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => X) = (0.117, 0.204);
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

module goslice_sc_lv__dff_1 (
    input  wire CLK,
    input  wire D,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= D;
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.433, 0.397);
        $setup(D, posedge CLK, 0.178);
        $hold(posedge CLK, D, 0.050);
    endspecify
endmodule

module goslice_sc_lv__edff_1 (
    input  wire CLK,
    input  wire D,
    input  wire DE,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (DE & D) | (~DE & Q_state);
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.428, 0.391);
        $setup(D, posedge CLK, 0.269);
        $hold(posedge CLK, D, 0.000);
        $setup(DE, posedge CLK, 0.266);
        $hold(posedge CLK, DE, 0.000);
    endspecify
endmodule

module goslice_sc_lv__edff_eq_1 (
    input  wire CLK,
    input  wire D,
    input  wire DE,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (DE & D) | (~DE & Q_state);
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.411, 0.416);
        $setup(D, posedge CLK, 0.465);
        $hold(posedge CLK, D, 0.000);
        $setup(DE, posedge CLK, 0.427);
        $hold(posedge CLK, DE, 0.000);
    endspecify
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.116, 0.040);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.091, 0.030);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.083, 0.028);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.125, 0.057);
        (B => Y) = (0.149, 0.058);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.204, 0.047);
        (B => Y) = (0.244, 0.053);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A1 => Y) = (0.323, 0.076);
        (A2 => Y) = (0.282, 0.067);
        (B1 => Y) = (0.133, 0.073);
    endspecify
endmodule

module goslice_sc_lv__sdff_1 (
    input  wire CLK,
    input  wire D,
    input  wire SE,
    input  wire SI,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (SE & SI) | (~SE & D);
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.428, 0.397);
        $setup(D, posedge CLK, 0.225);
        $hold(posedge CLK, D, 0.010);
        $setup(SE, posedge CLK, 0.335);
        $hold(posedge CLK, SE, 0.000);
        $setup(SI, posedge CLK, 0.216);
        $hold(posedge CLK, SI, 0.000);
    endspecify
endmodule

module goslice_sc_lv__sdff_eq_1 (
    input  wire CLK,
    input  wire D,
    input  wire SE,
    input  wire SI,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (SE & SI) | (~SE & D);
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.397, 0.409);
        $setup(D, posedge CLK, 0.394);
        $hold(posedge CLK, D, 0.000);
        $setup(SE, posedge CLK, 0.505);
        $hold(posedge CLK, SE, 0.000);
        $setup(SI, posedge CLK, 0.384);
        $hold(posedge CLK, SI, 0.000);
    endspecify
endmodule

module goslice_sc_lv__sedff_1 (
    input  wire CLK,
    input  wire D,
    input  wire DE,
    input  wire SE,
    input  wire SI,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (SE & SI) | (~SE & ((DE & D) | (~DE & Q_state)));
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.423, 0.397);
        $setup(D, posedge CLK, 0.313);
        $hold(posedge CLK, D, 0.000);
        $setup(DE, posedge CLK, 0.363);
        $hold(posedge CLK, DE, 0.000);
        $setup(SE, posedge CLK, 0.392);
        $hold(posedge CLK, SE, 0.000);
        $setup(SI, posedge CLK, 0.234);
        $hold(posedge CLK, SI, 0.000);
    endspecify
endmodule

module goslice_sc_lv__sedff_2 (
    input  wire CLK,
    input  wire D,
    input  wire DE,
    input  wire SE,
    input  wire SI,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (SE & SI) | (~SE & ((DE & D) | (~DE & Q_state)));
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.413, 0.416);
        $setup(D, posedge CLK, 0.295);
        $hold(posedge CLK, D, 0.000);
        $setup(DE, posedge CLK, 0.358);
        $hold(posedge CLK, DE, 0.000);
        $setup(SE, posedge CLK, 0.357);
        $hold(posedge CLK, SE, 0.000);
        $setup(SI, posedge CLK, 0.203);
        $hold(posedge CLK, SI, 0.000);
    endspecify
endmodule

module goslice_sc_lv__sedff_eq_1 (
    input  wire CLK,
    input  wire D,
    input  wire DE,
    input  wire SE,
    input  wire SI,
    output wire Q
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
    reg Q_state;
    always @(posedge CLK) begin
        Q_state <= (SE & SI) | (~SE & ((DE & D) | (~DE & Q_state)));
    end
    assign Q = Q_state;
    // clock-to-output delays and setup/hold limits (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at transition 0.1 ns, load 2 fF; negative limits as 0
    specify
        (posedge CLK => (Q : CLK)) = (0.402, 0.412);
        $setup(D, posedge CLK, 0.479);
        $hold(posedge CLK, D, 0.000);
        $setup(DE, posedge CLK, 0.453);
        $hold(posedge CLK, DE, 0.000);
        $setup(SE, posedge CLK, 0.574);
        $hold(posedge CLK, SE, 0.000);
        $setup(SI, posedge CLK, 0.386);
        $hold(posedge CLK, SI, 0.000);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => Y) = (0.353, 0.206);
        (B => Y) = (0.391, 0.232);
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
    // specify delays (ns) from goslice_sc_lv__tt_025C_1v80.lib (tt, 25 C, 1.8 V) at input transition 0.1 ns, load 2 fF
    specify
        (A => X) = (0.358, 0.282);
        (B => X) = (0.404, 0.328);
    endspecify
endmodule

`default_nettype wire
