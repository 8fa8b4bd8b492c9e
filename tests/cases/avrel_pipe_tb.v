// ==============================================================================
// avrel_pipe_tb.v  Icarus bench of the block avrel_pipe
// ==============================================================================

`timescale 1ns / 1ps

module avrel_pipe_tb;
  reg  req;
  wire ack, sw, mon, one, ready;

  avrel_pipe dut (.req(req), .ack(ack), .sw(sw), .mon(mon), .one(one), .ready(ready));

  task expect_levels(input expected);
    begin
      if (ack !== expected || sw !== expected || mon !== expected || one !== 1'b1 || ready !== 1'b1)
        $display("FAIL t=%0t req=%b ack=%b sw=%b mon=%b one=%b ready=%b", $time, req, ack, sw, mon, one, ready);
      else
        $display("PASS t=%0t req=%b", $time, req);
    end
  endtask

  initial begin
    req = 1'b0;
    #20 expect_levels(1'b0);
    req = 1'b1;
    #20 expect_levels(1'b1);
    req = 1'b0;
    #20 expect_levels(1'b0);
    $finish;
  end
endmodule
