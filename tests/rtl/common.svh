// Clock, reset, register access and checks shared by the logic testbenches.
// refc rises first at 1 ns and then every 4 ns, like the loop deck.

localparam int PERIOD = 4000;
localparam int MAX_EDGES = 4096;

logic        refc;
logic        rst_n;
logic        bb;
logic        capt;
logic        div;
logic [3:0]  addr;
logic [15:0] wdata;
logic        we;
logic [15:0] rdata;
logic [6:0]  band;
logic [5:0]  fine;
logic [4:0]  ndiv;
logic        inj_en;
logic        gear;
logic        lock;
logic        fail;

int          edge_count;
int          errors;
logic [5:0]  code_after [0:MAX_EDGES];
logic        gear_after [0:MAX_EDGES];
logic        decision [0:MAX_EDGES];

initial begin
  refc = 1'b0;
  #1000;
  forever begin
    refc = 1'b1;
    #(PERIOD / 2);
    refc = 1'b0;
    #(PERIOD / 2);
  end
end

initial begin
  rst_n = 1'b1;
  #0 rst_n = 1'b0;
  #100 rst_n = 1'b1;
end

initial begin
  errors = 0;
  edge_count = 0;
  we = 1'b0;
  addr = 4'd0;
  wdata = 16'd0;
  capt = 1'b1;
  div = 1'b0;
end

// Edges are counted from 1, and every reader waits a little after the edge.
always @(posedge refc) edge_count = edge_count + 1;

initial begin
  #500;
  code_after[0] = fine;
  gear_after[0] = gear;
end

always @(posedge refc) begin
  #2;
  if (edge_count <= MAX_EDGES) begin
    code_after[edge_count] = fine;
    gear_after[edge_count] = gear;
  end
end

// Detector model: the decision for edge k appears on bb 5 ps after edge k and
// is held until 5 ps after edge k+1. Each testbench supplies detector(k).
always @(posedge refc) begin
  #5;
  if (edge_count <= MAX_EDGES) begin
    decision[edge_count] = detector(edge_count);
    bb = decision[edge_count];
  end
end

task automatic fail_check(input string what);
  errors = errors + 1;
  $display("FAIL at %0t ps, edge %0d: %s", $time, edge_count, what);
endtask

task automatic wait_edges(input int count);
  repeat (count) @(posedge refc);
  #2;
endtask

// The write is sampled at the next refc edge, and the task returns 2 ps after it.
task automatic write_register(input logic [3:0] where, input logic [15:0] value);
  @(posedge refc);
  #10;
  we = 1'b1;
  addr = where;
  wdata = value;
  @(posedge refc);
  #2;
  we = 1'b0;
  addr = 4'd0;
  wdata = 16'd0;
endtask

task automatic read_register(input logic [3:0] where, output logic [15:0] value);
  @(posedge refc);
  #10;
  addr = where;
  @(posedge refc);
  #2;
  value = rdata;
  addr = 4'd0;
endtask

task automatic finish_test(input string name);
  if (errors == 0)
    $display("PASS %s", name);
  else
    $display("FAIL %s with %0d errors", name, errors);
  $finish;
endtask

// Watchdog
initial begin
  #(PERIOD * (MAX_EDGES - 8));
  fail_check("watchdog: the testbench did not finish");
  $display("FAIL watchdog");
  $finish;
end
