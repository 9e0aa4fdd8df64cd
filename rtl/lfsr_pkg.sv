// PRBS7 (x^7 + x^6 + 1) steps shared by the read side's checker and the write side's source.
package lfsr_pkg;

  // next 16 bits from a state whose bit 0 is the newest bit: {the state after them, the bits, oldest at bit 0}
  function automatic logic [22:0] prbs7_run16(input logic [6:0] from);
    logic [6:0]  generator;
    logic [15:0] out;
    generator = from;
    for (int index = 0; index < 16; index++) begin
      out[index] = generator[6] ^ generator[5];
      generator  = {generator[5:0], out[index]};
    end
    return {generator, out};
  endfunction

endpackage
