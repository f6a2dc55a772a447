// Kit flip-flop lanes with short paths between stages, and one flip-flop driving eight D pins.
module holdpipe #(
    parameter LANES  = 16,
    parameter STAGES = 8
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [LANES-1:0] din,
    input  wire             fanout_in,
    output wire [LANES-1:0] dout,
    output wire [7:0]       fanout_out
);

  // Q of stage s, lane l at bit s*LANES + l
  wire [LANES*(STAGES+1)-1:0] q;
  wire [LANES*(STAGES+1)-1:0] d;

  assign d[LANES-1:0] = din;
  assign dout = q[LANES*(STAGES+1)-1 -: LANES];

  genvar s, l;
  generate
    for (s = 0; s <= STAGES; s = s + 1) begin : stage
      for (l = 0; l < LANES; l = l + 1) begin : lane

        // ODD STAGES: Q straight to D
        if (s > 0 && s % 2 == 1) begin : direct
          assign d[s*LANES+l] = q[(s-1)*LANES+l];
        end

        // EVEN STAGES: one XOR with the next lane
        if (s > 0 && s % 2 == 0) begin : mix
          sg13g2_xor2_1 gate (
              .A(q[(s-1)*LANES+l]),
              .B(q[(s-1)*LANES+(l+1)%LANES]),
              .X(d[s*LANES+l])
          );
        end

        sg13g2_dfrbpq_1 flop (
            .CLK(clk),
            .RESET_B(rst_n),
            .D(d[s*LANES+l]),
            .Q(q[s*LANES+l])
        );
      end
    end
  endgenerate

  // FANOUT CASE
  wire fanout_net;

  sg13g2_dfrbpq_1 fanout_source (
      .CLK(clk),
      .RESET_B(rst_n),
      .D(fanout_in),
      .Q(fanout_net)
  );

  genvar k;
  generate
    for (k = 0; k < 8; k = k + 1) begin : fanout_sink
      sg13g2_dfrbpq_1 flop (
          .CLK(clk),
          .RESET_B(rst_n),
          .D(fanout_net),
          .Q(fanout_out[k])
      );
    end
  endgenerate

endmodule
