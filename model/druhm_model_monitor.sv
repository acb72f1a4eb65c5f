// Measurements of a trim search as seen on its codes, for the benches
`timescale 1ns / 1ps
module druhm_model_monitor #(
  parameter real CLOCK_NS = 24.2
) (
  input logic       clk_adc,
  input logic [5:0] c0,
  input logic [5:0] c90,
  input logic       done
);

  // A measurement holds its codes for 64 + 256 samples, and a code pair that
  // is only passed through on the way back to the best codes lasts a cycle or two.
  localparam int HELD = 300;

  int         measured0[$];
  int         measured90[$];
  int         at_done = -1;
  logic [5:0] last0, last90;
  realtime    since;
  bit         running = 0;

  task start();
    measured0.delete();
    measured90.delete();
    at_done = -1;
    last0 = c0;
    last90 = c90;
    since = $realtime;
    running = 1;
  endtask

  task stop();
    running = 0;
  endtask

  function int measurements();
    return measured0.size();
  endfunction

  // whole clock cycles that the present codes have been held
  function int held();
    return int'($floor(($realtime - since) / CLOCK_NS));
  endfunction

  // Codes change on clock edges, or at once on a reset.
  always @(c0, c90)
    if (running) begin
      if (held() >= HELD) begin
        measured0.push_back(last0);
        measured90.push_back(last90);
      end
      last0 = c0;
      last90 = c90;
      since = $realtime;
    end

  always @(posedge done)
    if (running && at_done < 0)
      at_done = measured0.size() + (held() >= HELD ? 1 : 0);

endmodule
