// Yosys `extract` needle (goslice/slice/orfs.py): a positive-edge flop whose D is mux(SE ? SI : D) is one
// goslice_sc_lv__sdff_1 (pins as in views/goslice_sc_lv.v). dfflibmap cannot infer scan flops.
module goslice_sc_lv__sdff_1 (input CLK, input D, input SE, input SI, output reg Q);
  always @(posedge CLK) Q <= SE ? SI : D;
endmodule
