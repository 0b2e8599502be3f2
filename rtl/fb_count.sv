// Free-running count of fb edges, Gray-coded in the fb domain and read on ctl_clk.
module fb_count #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             rst_n,       // asynchronous, active low
  input  logic             ctl_clk,
  input  logic             ctl_rst_n,
  output logic [WIDTH-1:0] count        // binary, ctl_clk domain
);

  // FB DOMAIN
  logic [1:0]       fb_rst_pipe;
  logic [WIDTH-1:0] binary, binary_next, gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_rst_pipe <= '0;
    else        fb_rst_pipe <= {fb_rst_pipe[0], 1'b1};

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_pipe[1])
    if (!fb_rst_pipe[1]) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SYNCHRONISER
  // Only one bit of gray changes at each fb edge, so a sample caught mid-change
  // still reads the old or the new count.
  logic [WIDTH-1:0] gray_meta, gray_sync, binary_sync;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n)
    if (!ctl_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ code[i];
    return result;
  endfunction

  assign binary_sync = gray_to_binary(gray_sync);

  always_ff @(posedge ctl_clk or negedge ctl_rst_n)
    if (!ctl_rst_n) count <= '0;
    else            count <= binary_sync;

endmodule
