module garbled(a, y);
  input a;
  wire a;
  output y;
  wire y;
  always @(posedge a) y <= a;
endmodule
