// Showcase block

// Set the stages of a lane and the operand bits they read
`define SHOWCASE_STAGES 4
`define SHOWCASE_OPERANDS 10

module showcase (clk, rst_n, operands_in, results, junction_seeds, junction_results);

  localparam LANES = 2;
  localparam STAGES = `SHOWCASE_STAGES;
  localparam OPERANDS = `SHOWCASE_OPERANDS;

  input clk, rst_n;
  input [LANES*OPERANDS-1:0] operands_in;
  output reg [LANES*STAGES-1:0] results;
  input [`SHOWCASE_JUNCTION_SEEDS-1:0] junction_seeds;
  output [`SHOWCASE_JUNCTION_RESULTS-1:0] junction_results;

  reg [LANES*OPERANDS-1:0] operands;
  wire [LANES*STAGES-1:0] links;

  // Register the operands
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      operands <= {LANES*OPERANDS{1'b0}};
    else
      operands <= operands_in;

  // Place the lanes
  showcase_lane lane0 (.rst_n(rst_n), .operands(operands[0*OPERANDS +: OPERANDS]), .links(links[0*STAGES +: STAGES]));
  showcase_lane lane1 (.rst_n(rst_n), .operands(operands[1*OPERANDS +: OPERANDS]), .links(links[1*STAGES +: STAGES]));

  // Capture every link
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      results <= {LANES*STAGES{1'b0}};
    else
      results <= links;

  // Place the junction rows
  // The driver writes showcase_junctions from the cell library, and a hook fixes each of its cells beside the next.
  showcase_junctions junctions (.clk(clk), .rst_n(rst_n), .seeds_in(junction_seeds), .results(junction_results));

endmodule

// A lane chains the vumaj cells with a kit gate after each one. Stage N
// reads link[N-1] and fresh operand bits and drives link[N], which is
// also captured. A new cell adds one stage below and raises the two
// counts at the top of this file.
module showcase_lane (rst_n, operands, links);

  input rst_n;
  input [`SHOWCASE_OPERANDS-1:0] operands;
  output [`SHOWCASE_STAGES-1:0] links;

  wire [`SHOWCASE_STAGES:0] link;

  assign link[0] = operands[0];
  assign links = link[`SHOWCASE_STAGES:1];

  // Stage 1: XOR2_X1 into a NAND2
  wire xor2_y;
  XOR2_X1 xor2 (.A(link[0]), .B(operands[1]), .Y(xor2_y));
  sg13g2_nand2_1 xor2_gate (.A(xor2_y), .B(operands[2]), .Y(link[1]));

  // Stage 2: MAJ3_X1 into a NOR2
  wire maj3_y;
  MAJ3_X1 maj3 (.A(link[1]), .B(operands[3]), .C(operands[4]), .Y(maj3_y));
  sg13g2_nor2_1 maj3_gate (.A(maj3_y), .B(operands[5]), .Y(link[2]));

  // Stage 3: FA_X1 into an XNOR2 of its sum and carry
  wire fa_s, fa_co;
  FA_X1 fa (.A(link[2]), .B(operands[6]), .CI(operands[7]), .S(fa_s), .CO(fa_co));
  sg13g2_xnor2_1 fa_gate (.A(fa_s), .B(fa_co), .Y(link[3]));

  // Stage 4: C2R_X1, cleared by the block's reset, into a NAND2
  wire c2_q;
  C2R_X1 c2 (.A(link[3]), .B(operands[8]), .RESET_B(rst_n), .Q(c2_q));
  sg13g2_nand2_1 c2_gate (.A(c2_q), .B(operands[9]), .Y(link[4]));

endmodule
