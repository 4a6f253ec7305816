// ============================================================================
// block_central.v : two-stage pipelined adder of the central cells
// ============================================================================

// ----------------------------------------------------------------------------
// Register bank
// ----------------------------------------------------------------------------

// Every bank of the block is one of these, so the DET flop of a bank is
// changed in one line.
module det_bank_tg #(parameter WIDTH = 1) (
  input              clk,
  input  [WIDTH-1:0] d,
  output [WIDTH-1:0] q
);
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : bits
      be_detff_tg_1 flop (.CLK(clk), .D(d[bit_index]), .Q(q[bit_index]));
    end
  endgenerate
endmodule

// ----------------------------------------------------------------------------
// Ripple of full adders
// ----------------------------------------------------------------------------

module ripple #(parameter WIDTH = 4) (
  input  [WIDTH-1:0] a,
  input  [WIDTH-1:0] b,
  input              carry_in,
  output [WIDTH-1:0] sum,
  output [WIDTH:0]   carry
);
  assign carry[0] = carry_in;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : bits
      be_fa_1 adder (
        .A(a[bit_index]), .B(b[bit_index]), .CI(carry[bit_index]),
        .S(sum[bit_index]), .CO(carry[bit_index + 1])
      );
    end
  endgenerate
endmodule

// ----------------------------------------------------------------------------
// Top level
// ----------------------------------------------------------------------------

module block_central (
  input        clk,
  input  [7:0] a,
  input  [7:0] b,
  output [7:0] sum,
  output       carry_out,
  output       overflow,
  output       parity
);
  // operands
  wire [7:0] a_q;
  wire [7:0] b_q;
  det_bank_tg #(.WIDTH(16)) operands (.clk(clk), .d({a, b}), .q({a_q, b_q}));

  // stage 1: low nibble
  wire [3:0] low_sum;
  wire [4:0] low_carry;
  ripple #(.WIDTH(4)) low (
    .a(a_q[3:0]), .b(b_q[3:0]), .carry_in(1'b0),
    .sum(low_sum), .carry(low_carry)
  );

  wire [3:0] low_sum_q;
  wire       middle_carry_q;
  wire [3:0] a_high_q;
  wire [3:0] b_high_q;
  det_bank_tg #(.WIDTH(13)) middle (
    .clk(clk),
    .d({low_carry[4], low_sum, a_q[7:4], b_q[7:4]}),
    .q({middle_carry_q, low_sum_q, a_high_q, b_high_q})
  );

  // stage 2: high nibble
  wire [3:0] high_sum;
  wire [4:0] high_carry;
  ripple #(.WIDTH(4)) high (
    .a(a_high_q), .b(b_high_q), .carry_in(middle_carry_q),
    .sum(high_sum), .carry(high_carry)
  );

  // parity of the nine result bits
  wire [2:0] partial_parity;
  wire       result_parity;
  be_xor3_1 parity_low (
    .A(low_sum_q[0]), .B(low_sum_q[1]), .C(low_sum_q[2]), .X(partial_parity[0])
  );
  be_xor3_1 parity_middle (
    .A(low_sum_q[3]), .B(high_sum[0]), .C(high_sum[1]), .X(partial_parity[1])
  );
  be_xor3_1 parity_high (
    .A(high_sum[2]), .B(high_sum[3]), .C(high_carry[4]), .X(partial_parity[2])
  );
  be_xor3_1 parity_all (
    .A(partial_parity[0]), .B(partial_parity[1]), .C(partial_parity[2]), .X(result_parity)
  );

  // signed overflow, in kit logic
  wire result_overflow = high_carry[3] ^ high_carry[4];

  // results
  det_bank_tg #(.WIDTH(11)) results (
    .clk(clk),
    .d({high_sum, low_sum_q, high_carry[4], result_overflow, result_parity}),
    .q({sum, carry_out, overflow, parity})
  );
endmodule
