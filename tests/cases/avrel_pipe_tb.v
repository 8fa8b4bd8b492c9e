// ==============================================================================
// avrel_pipe_tb.v  Icarus bench of the block avrel_pipe
// ==============================================================================

`timescale 1ns / 1ps

module avrel_pipe_tb;
  reg  req, ack_in;
  wire ack, sw, mon, done, one, ready;

  avrel_pipe dut (.req(req), .ack_in(ack_in), .ack(ack), .sw(sw), .mon(mon), .done(done), .one(one),
                  .ready(ready));

  task expect_levels(input expected, input expected_done);
    begin
      if (ack !== expected || sw !== expected || mon !== expected || done !== expected_done ||
          one !== 1'b1 || ready !== 1'b1)
        $display("FAIL t=%0t req=%b ack_in=%b ack=%b sw=%b mon=%b done=%b one=%b ready=%b",
                 $time, req, ack_in, ack, sw, mon, done, one, ready);
      else
        $display("PASS t=%0t req=%b ack_in=%b done=%b", $time, req, ack_in, done);
    end
  endtask

  // one four-phase cycle of the join, with done held while the two disagree
  initial begin
    req = 1'b0;
    ack_in = 1'b0;
    #20 expect_levels(1'b0, 1'b0);
    req = 1'b1;
    #20 expect_levels(1'b1, 1'b0);
    ack_in = 1'b1;
    #20 expect_levels(1'b1, 1'b1);
    req = 1'b0;
    #20 expect_levels(1'b0, 1'b1);
    ack_in = 1'b0;
    #20 expect_levels(1'b0, 1'b0);
    ack_in = 1'b1;
    #20 expect_levels(1'b0, 1'b0);
    req = 1'b1;
    #20 expect_levels(1'b1, 1'b1);
    $finish;
  end
endmodule
