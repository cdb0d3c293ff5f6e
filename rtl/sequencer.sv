// Frame sequencer of the ingcap converter: 64-clock frames, every output a flop.
module sequencer (
  input  logic       clk,
  input  logic       rstn,
  input  logic       test,
  input  logic [1:0] code,
  input  logic       cmp,
  output logic       rst,
  output logic       az,
  output logic       s1p,
  output logic       s2p,
  output logic       s2n,
  output logic       srv,
  output logic       smp1,
  output logic       smp2,
  output logic       upd,
  output logic       rsth,
  output logic       up,
  output logic       dn,
  output logic       plate_ctl,
  output logic       pw,
  output logic       sync,
  output logic       testq,
  output logic [1:0] codeq
);

  // RESET SYNCHRONISER
  // Assertion is asynchronous; release reaches the other flops on a clk edge.
  logic rs1, rs_n;
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) {rs_n, rs1} <= 2'b00;
    else       {rs_n, rs1} <= {rs1, 1'b1};

  // FRAME COUNTER AND FRAME KIND
  logic [5:0] c, cn;
  logic       cal;
  assign cn = c + 6'd1;

  always_ff @(posedge clk or negedge rs_n)
    if (!rs_n) begin
      c     <= 6'd63;
      cal   <= 1'b1;
      testq <= 1'b0;
      codeq <= 2'b00;
    end else begin
      c <= cn;
      if (c == 6'd63) begin
        cal   <= rsth | (test ^ testq);
        testq <= test;
        codeq <= code;
      end
    end

  // POSEDGE OUTPUTS
  // Each flop loads its value for count cn. At cn = 0 both frame kinds give the
  // same values, so using the old frame's cal on the frame-start edge is safe.
  logic clr_n;  // pw clear, low in [60,64)
  always_ff @(posedge clk or negedge rs_n)
    if (!rs_n) begin
      rst   <= 1'b1;
      s1p   <= 1'b1;
      s2p   <= 1'b1;
      rsth  <= 1'b1;
      clr_n <= 1'b0;
      az    <= 1'b0;
      s2n   <= 1'b0;
      smp1  <= 1'b0;
      smp2  <= 1'b0;
      upd   <= 1'b0;
      sync  <= 1'b0;
    end else begin
      // c is 63 until the first frame, so rsth falls at edge 1
      rsth  <= rsth & c[0];
      clr_n <= cn < 6'd60;
      sync  <= cn == 6'd0;
      az    <= cn == 6'd16 || cn == 6'd17;
      if (cal) begin
        rst  <= cn[3:1] == 3'd0 || cn >= 6'd48;
        s1p  <= 1'b1;
        s2p  <= 1'b1;
        s2n  <= 1'b0;
        smp1 <= cn[3:0] == 4'd4 && cn < 6'd48;
        smp2 <= cn[3:0] == 4'd14 && cn < 6'd48;
        upd  <= cn[3:0] == 4'd0 && cn != 6'd0;
      end else begin
        rst  <= cn < 6'd2 || cn == 6'd16 || cn == 6'd17;
        s1p  <= cn < 6'd24;
        s2p  <= cn < 6'd17;
        s2n  <= cn >= 6'd17 && cn < 6'd24;
        smp1 <= cn == 6'd4;
        smp2 <= cn == 6'd14;
        upd  <= cn == 6'd16;
      end
    end

  // NEGEDGE OUTPUTS
  // Loaded mid-period from the current count c.
  logic inc;
  always_ff @(negedge clk or negedge rs_n)
    if (!rs_n) begin
      srv       <= 1'b0;
      up        <= 1'b0;
      dn        <= 1'b0;
      inc       <= 1'b0;
      plate_ctl <= 1'b1;
    end else if (cal) begin
      srv       <= c == 6'd63 || c < 6'd47;
      up        <= 1'b0;
      dn        <= 1'b0;
      inc       <= 1'b0;
      plate_ctl <= !(c[3:0] >= 4'd5 && c < 6'd48);
    end else begin
      srv       <= c == 6'd63 || c < 6'd15;
      up        <= c >= 6'd31 && c < 6'd45;
      dn        <= (c >= 6'd24 && c < 6'd31) || (c >= 6'd45 && c < 6'd59);
      inc       <= c >= 6'd45 && c < 6'd59;
      plate_ctl <= !(c >= 6'd5 && c < 6'd18);
    end

  // PULSE WIDTH
  // pw sets on the first rise of cmp & up: the first cmp rise in phase B, or the start of B when cmp
  // is already high (over-range, where the pedestal dip can be too small for the comparator to fall).
  // pw_f sets on the first cmp fall in phase C and clears pw. The gated clear pw_rn cannot glitch:
  // clr_n and pw_f never move in opposite directions at the same time.
  logic pw_f, pw_rn, pw_set;
  assign pw_rn  = clr_n & ~pw_f;
  assign pw_set = cmp & up;

  always_ff @(posedge pw_set or negedge pw_rn)
    if (!pw_rn) pw <= 1'b0;
    else        pw <= 1'b1;

  always_ff @(negedge cmp or negedge clr_n)
    if (!clr_n) pw_f <= 1'b0;
    else        pw_f <= inc | pw_f;

endmodule
