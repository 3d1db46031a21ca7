// 4-bit rotate left by 0 to 3 places
module rotate4 (d, amount, y);
  input [3:0] d;
  input [1:0] amount;
  output [3:0] y;

  assign y = (d << amount) | (d >> (3'd4 - amount));
endmodule
