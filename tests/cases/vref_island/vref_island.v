// vref_island: VREF made inside: y = a while awake, 0 asleep
// GENERATED from block/vref_island/design.yaml by `fractionswing block --netlist vref_island`: do not edit.
module vref_island (a, SLEEP, y);
  input a;
  input SLEEP;
  output y;
  wire vref_in, VREF, pa, pa_n, pb, pb_n;

  vref_gen ugen (.VREF(vref_in));
  vref_sw usw (.SLEEP(SLEEP), .VREF(VREF), .VREF_IN(vref_in));
  ls_c2d_x1 ua (.A(a), .X(pa), .X_N(pa_n));
  dsl_buf_x1 ub (.A(pa), .A_N(pa_n), .X(pb), .X_N(pb_n));
  iso_d2c_lo_x1 uo (.A(pb), .A_N(pb_n), .SLEEP(SLEEP), .X(y));
endmodule
