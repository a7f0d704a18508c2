// Search logic for d_cosim

`timescale 1ns / 1ps

// d_cosim joins the nodes of each bracket to one vector, first node on the MSB
module search_cosim (
    input  logic [3:0] pins,    // clk, rst_n, start, out
    output logic [6:0] drives   // code[3:0], inj, busy, done
);

  trim_search search (
      .clk(pins[3]),
      .rst_n(pins[2]),
      .start(pins[1]),
      .out(pins[0]),
      .code(drives[6:3]),
      .inj(drives[2]),
      .busy(drives[1]),
      .done(drives[0])
  );

endmodule
