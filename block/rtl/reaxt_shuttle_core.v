// REAXT shuttle core
module reaxt_shuttle_core (clk, rst_n, hold, scan_enable, scan_in, scan_out, ring_enable, ring_out);
  input clk, rst_n, scan_enable, scan_in;
  input [5:0] hold;
  input [5:0] ring_enable;
  output scan_out;
  output [5:0] ring_out;
  wire [2:0] vector;
  wire [5:0] chain;
  wire [5:0] ring_tap;

  // slots in the order of their hold bits and of the scan chain
  reaxt_vector_source source (.clk(clk), .rst_n(rst_n), .vector(vector));

  reaxt_slot_dummy dummy (.clk(clk), .rst_n(rst_n), .hold(hold[0]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(scan_in), .scan_out(chain[0]));
  reaxt_slot_fa10 fa10 (.clk(clk), .rst_n(rst_n), .hold(hold[1]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(chain[0]), .scan_out(chain[1]));
  reaxt_slot_axa1 axa1 (.clk(clk), .rst_n(rst_n), .hold(hold[2]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(chain[1]), .scan_out(chain[2]));
  reaxt_slot_axa2 axa2 (.clk(clk), .rst_n(rst_n), .hold(hold[3]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(chain[2]), .scan_out(chain[3]));
  reaxt_slot_axa3 axa3 (.clk(clk), .rst_n(rst_n), .hold(hold[4]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(chain[3]), .scan_out(chain[4]));
  reaxt_slot_kitfa kitfa (.clk(clk), .rst_n(rst_n), .hold(hold[5]), .vector(vector),
    .scan_enable(scan_enable), .scan_in(chain[4]), .scan_out(chain[5]));

  assign scan_out = chain[5];

  // Ring oscillators in the order of their enables, each followed by its divider.
  // The instance names put a ring in its own domain and its divider in the core.
  reaxt_ring_fa10 ring_fa10 (.enable(ring_enable[0]), .tap(ring_tap[0]));
  reaxt_ring_divider divide_fa10 (.clk(ring_tap[0]), .rst_n(rst_n), .out(ring_out[0]));
  reaxt_ring_axa1 ring_axa1 (.enable(ring_enable[1]), .tap(ring_tap[1]));
  reaxt_ring_divider divide_axa1 (.clk(ring_tap[1]), .rst_n(rst_n), .out(ring_out[1]));
  reaxt_ring_axa2 ring_axa2 (.enable(ring_enable[2]), .tap(ring_tap[2]));
  reaxt_ring_divider divide_axa2 (.clk(ring_tap[2]), .rst_n(rst_n), .out(ring_out[2]));
  reaxt_ring_axa3 ring_axa3 (.enable(ring_enable[3]), .tap(ring_tap[3]));
  reaxt_ring_divider divide_axa3 (.clk(ring_tap[3]), .rst_n(rst_n), .out(ring_out[3]));
  reaxt_ring_kitfa ring_kitfa (.enable(ring_enable[4]), .tap(ring_tap[4]));
  reaxt_ring_divider divide_kitfa (.clk(ring_tap[4]), .rst_n(rst_n), .out(ring_out[4]));
  reaxt_ring_rinv ring_rinv (.enable(ring_enable[5]), .tap(ring_tap[5]));
  reaxt_ring_divider divide_rinv (.clk(ring_tap[5]), .rst_n(rst_n), .out(ring_out[5]));
endmodule
