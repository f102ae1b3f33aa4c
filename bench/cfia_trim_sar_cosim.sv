// Scalar ports for ngspice's d_cosim, in the order of the bench's instance line.
`timescale 1ns / 1ps

module cfia_trim_sar_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_request,
    input  logic ready,
    input  logic comp,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic code6,
    output logic code7,
    output logic code8,
    output logic cal,
    output logic strobe,
    output logic pd,
    output logic done
);

  logic [8:0] code;

  cfia_trim_sar sar (
      .clk(clk),
      .rst_n(rst_n),
      .pd_request(pd_request),
      .ready(ready),
      .comp(comp),
      .code(code),
      .cal(cal),
      .strobe(strobe),
      .pd(pd),
      .done(done)
  );

  assign {code8, code7, code6, code5, code4, code3, code2, code1, code0} = code;

endmodule
