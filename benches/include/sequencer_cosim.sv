// Synthesized sequencer for d_cosim, with a flag that is high while any output is unknown.
`timescale 1ns/1ns
module sequencer_cosim (
  input  wire [5:0]  in,   // clk rstn test code1 code0 cmp
  output wire [18:0] out   // rst az s1p s2p s2n srv smp1 smp2 upd rsth up dn plate_ctl pw sync testq codeq1 codeq0 unknown
);

  wire [17:0] controls;

  sequencer core (
    .clk(in[5]), .rstn(in[4]), .test(in[3]), .code(in[2:1]), .cmp(in[0]),
    .rst(controls[17]), .az(controls[16]), .s1p(controls[15]), .s2p(controls[14]),
    .s2n(controls[13]), .srv(controls[12]), .smp1(controls[11]), .smp2(controls[10]),
    .upd(controls[9]), .rsth(controls[8]), .up(controls[7]), .dn(controls[6]),
    .plate_ctl(controls[5]), .pw(controls[4]), .sync(controls[3]), .testq(controls[2]),
    .codeq(controls[1:0])
  );

  assign out = {controls, (^controls) === 1'bx};

endmodule
