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

  // TEST AND CODE SYNCHRONISER
  // The tester drives TEST and CODE without regard to CLK. No reset: the clock runs through the
  // power-on reset, so both stages are known long before they are used.
  logic [2:0] mode1, mode2;
  always_ff @(posedge clk)
    {mode2, mode1} <= {mode1, test, code};

  // FRAME COUNTER AND FRAME KIND
  // A settling frame, without SYNC, and a calibration frame follow the reset release and every TEST
  // edge. PW stays low in both.
  logic [5:0] c, cn;
  logic       settle, cal, settle_n;
  logic [2:0] mode;                     // TEST and CODE as sampled at frame start
  assign cn       = c + 6'd1;
  assign settle_n = rsth | (mode2[2] ^ testq);

  always_ff @(posedge clk or negedge rs_n)
    if (!rs_n) begin
      c      <= 6'd63;
      settle <= 1'b1;
      cal    <= 1'b1;
      mode   <= 3'b000;
    end else begin
      c <= cn;
      if (c == 6'd63) begin
        settle <= settle_n;
        cal    <= settle_n | settle;
        mode   <= mode2;
      end
    end

  // The bank follows half a clock into the frame, when every frame kind is in reset with both sense
  // nodes on INP: at the frame-start edge a sense node that floated through phase C is just closing.
  always_ff @(negedge clk or negedge rs_n)
    if (!rs_n)       {testq, codeq} <= 3'b000;
    else if (c == 0) {testq, codeq} <= mode;

  // POSEDGE OUTPUTS
  // Each flop loads its value for count cn. At cn = 0 every frame kind gives the
  // same values, so using the old frame's kind on the frame-start edge is safe.
  // SYNC alone looks ahead, so that a settling frame gives none.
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
      // The preset lasts into the settling frame, so the samples track the refreshed reset level. A TEST
      // edge brings a settling frame too, and presets again from its start.
      rsth  <= (rsth & (cn != 6'd30)) | (cn == 6'd0 && (mode2[2] ^ testq));
      clr_n <= cn < 6'd60;
      sync  <= cn == 6'd0 && !settle_n;
      // The calibration frame's closing reset also zeroes the comparator, so the first converting
      // frame's auto-zero starts near its settled point rather than from the power-on state.
      az    <= ((cn == 6'd16 || cn == 6'd17 || cn == 6'd18) && !settle && !cal) || ((cn == 6'd60 || cn == 6'd61) && cal && !settle);
      if (settle) begin
        // Clocks 0-35 toggle the reset to refresh the common-mode capacitors while the biases
        // settle; one servo window then runs at 36.
        rst  <= cn < 6'd36 ? !cn[0] : cn[5:1] == 5'd18 || cn[5:1] == 5'd26;
        s1p  <= 1'b1;
        s2p  <= 1'b1;
        s2n  <= 1'b0;
        smp1 <= cn == 6'd40;
        smp2 <= cn == 6'd50;
        upd  <= cn == 6'd52;
      end else if (cal) begin
        // Clocks 0-11 toggle the reset to refresh the common-mode capacitors, then two servo
        // windows run at 12 and 36, each timed as a converting frame's window from clock 0. The
        // reset before the second window and before the next frame starts 3.5 clocks after the plate
        // rise, so the amplifier has time to recover from that step.
        rst  <= cn < 6'd12 ? !cn[0] : cn[5:1] == 5'd6 || cn[5:1] == 5'd14 || (cn >= 6'd34 && cn < 6'd38)
                || cn[5:1] == 5'd26 || cn >= 6'd58;
        s1p  <= 1'b1;
        s2p  <= 1'b1;
        s2n  <= 1'b0;
        smp1 <= cn == 6'd16 || cn == 6'd40;
        smp2 <= cn == 6'd26 || cn == 6'd50;
        upd  <= cn == 6'd28 || cn == 6'd52;
      end else begin
        rst  <= cn < 6'd2 || cn == 6'd16 || cn == 6'd17 || cn == 6'd18;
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
  logic inc, under, pw_q;
  always_ff @(negedge clk or negedge rs_n)
    if (!rs_n) begin
      srv       <= 1'b0;
      up        <= 1'b0;
      dn        <= 1'b0;
      inc       <= 1'b0;
      under     <= 1'b0;
      plate_ctl <= 1'b1;
    end else if (settle) begin
      srv       <= c >= 6'd35 && c < 6'd51;
      up        <= 1'b0;
      dn        <= 1'b0;
      inc       <= 1'b0;
      under     <= 1'b0;
      plate_ctl <= !(c >= 6'd41 && c < 6'd54);
    end else if (cal) begin
      srv       <= c == 6'd63 || (c >= 6'd11 && c < 6'd27) || (c >= 6'd35 && c < 6'd51);
      up        <= 1'b0;
      dn        <= 1'b0;
      inc       <= 1'b0;
      under     <= 1'b0;
      plate_ctl <= !((c >= 6'd17 && c < 6'd30) || (c >= 6'd41 && c < 6'd54));
    end else begin
      srv       <= c == 6'd63 || c < 6'd15;
      up        <= c >= 6'd31 && c < 6'd45;
      dn        <= (c >= 6'd24 && c < 6'd31) || (c >= 6'd45 && c < 6'd59);
      inc       <= c >= 6'd45 && c < 6'd59;
      // Below -FS the comparator may never rise in B; one clock of PW from the end of B then reads
      // beyond -FS, never as an in-range value.
      under     <= c == 6'd45 && !pw_q;
      plate_ctl <= !(c >= 6'd5 && c < 6'd19);
    end

  // PULSE WIDTH
  // pw_q sets on the first rise of cmp & up: the first cmp rise in phase B, or the start of B when cmp
  // is already high (over-range, where the pedestal dip can be too small for the comparator to fall).
  // pw_f sets on the first cmp fall in phase C and clears pw_q. The gated clear pw_rn cannot glitch:
  // clr_n and pw_f never move in opposite directions at the same time. under rises only while pw_q is
  // low and can no longer set, so their OR cannot glitch either.
  logic pw_f, pw_rn, pw_set;
  assign pw_rn  = clr_n & ~pw_f;
  assign pw_set = cmp & up;
  assign pw     = pw_q | under;

  always_ff @(posedge pw_set or negedge pw_rn)
    if (!pw_rn) pw_q <= 1'b0;
    else        pw_q <= 1'b1;

  always_ff @(negedge cmp or negedge clr_n)
    if (!clr_n) pw_f <= 1'b0;
    else        pw_f <= inc | pw_f;

endmodule
