// Bit counting
package bits_pkg;
  // count the ones in a word by an adder tree
  function automatic logic [4:0] ones16(input logic [15:0] v);
    logic [15:0] a;
    logic [11:0] b;
    logic [7:0]  c;
    for (int i = 0; i < 8; i++) a[2 * i +: 2] = {1'b0, v[2 * i]} + {1'b0, v[2 * i + 1]};
    for (int i = 0; i < 4; i++) b[3 * i +: 3] = {1'b0, a[4 * i +: 2]} + {1'b0, a[4 * i + 2 +: 2]};
    for (int i = 0; i < 2; i++) c[4 * i +: 4] = {1'b0, b[6 * i +: 3]} + {1'b0, b[6 * i + 3 +: 3]};
    return {1'b0, c[3:0]} + {1'b0, c[7:4]};
  endfunction
endpackage
