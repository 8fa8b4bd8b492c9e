// ==============================================================================
// avrel_pipe.v  First routed block of the Avrel row cells
// ==============================================================================

// The 1.2 V request passes two inverters and the buffer, which drives the
// request's fanout of three, into the up-converter, whose X leaves as the
// 3.3 V switch drive. The DCVS up-converter drives the same
// level onto the 3.3 V monitor output. The C-element joins the buffered
// request with the acknowledge that returns from outside, so done rises only
// when both have risen and falls only when both have fallen. The tie cell
// holds two 1.2 V outputs.
module avrel_pipe (req, ack_in, ack, sw, mon, done, one, ready);
  input  req;
  input  ack_in;
  output ack;
  output sw;
  output mon;
  output done;
  output one;
  output ready;

  wire req_n, req_b, req_f, tie_lo;

  // request path
  avr_inv_x1  u_in0 (.A(req),    .Y(req_n));
  avr_inv_x1  u_in1 (.A(req_n),  .Y(req_b));
  avr_inv_x1  u_ack (.A(req_n),  .Y(ack));
  avr_buf_x2  u_fan (.A(req_b),  .X(req_f));
  avr_lsup_x1 u_up  (.A(req_f),  .X(sw));

  // monitor output
  avr_lsup_dcvs_x1 u_mon (.A(req_f), .X(mon));

  // request joined with the returning acknowledge
  avr_c2_x1   u_join (.A(req_f), .B(ack_in), .Y(done));

  // constant outputs
  avr_tie     u_tie (.HI(one),   .LO(tie_lo));
  avr_inv_x1  u_rdy (.A(tie_lo), .Y(ready));
endmodule
