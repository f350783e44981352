// Divider edge count, kept in Gray code in the divider's domain and brought to the reference through two flops.
module orcdqs_edge_count #(
    parameter int WIDTH = 12  // holds four windows of the longest length
) (
    input  logic             div,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] next_binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // DIVIDER DOMAIN
  assign next_binary = binary + 1'b1;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next_binary;
      gray   <= next_binary ^ (next_binary >> 1);
    end
  end

  // REFERENCE DOMAIN
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign count[i] = ^gray_sync[WIDTH-1:i];
  end

endmodule
